Design review: cases that held
==============================

Cases from the second review of the plan (jewdac plan, second review) that were confirmed by a
simulation or a test of this project, in short. The review table with every finding of the first
review and the bench that covers each is ``doc/review.md``.

Case 1: compliance was judged at the untrimmed full scale
---------------------------------------------------------

Held. Before the fix the compliance deck ran the high range at the untrimmed trim code 28; at the
slow, cold corner that is about 0.86 of nominal (about 55 uA), while the part runs at 64 uA once
trimmed, with more overdrive in the unit, cascode and switch out of the same headroom. Now the
compliance bench first trims at 27 C with the search of the design review's F8 (code 28, the code
the geometric law predicts, then the walk to the sign change), stops unless I(255) at 27 C is
within 1 LSB of 64 uA, and only then holds the output from 0 to 0.7 V. The project's own row
``compliance_fs27`` keeps the 27 C error within 1 LSB at ss_cold. The sweeps, the settling benches
and the power bench set the 27 C trim code the same way before they measure.

Case 2: rct's plausibility check rejected good parts
----------------------------------------------------

Held. A check on single steps (+-30 % of nominal) rejects a low-gain part with a -0.2 LSB DNL at
one MSB transition, which meets the DNL limit; a check on rebuilt weights would reject the required
swapped-weights test. rct now checks the rebuilt full scale (I(255) - I(0) within +-30 % of
nominal) and I(0) below 0.5 LSB, and reports steps and weights only as DNL. The pytest case
``test_good_untrimmed_part_accepted`` builds that part (gain 0.857, one MSB step at 0.69 LSB) and
rct accepts and rebuilds it; the dead-DAC case is still rejected.
