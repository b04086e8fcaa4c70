* jewdac_blocks: every block of the DAC in one include, for a user's own deck.
*     .include /path/to/jewdac/cells/jewdac_blocks.spice
* then instantiate the top cell (ports as in cells/jewdac.spice):
*     xdac vdd vss vref rng pd t5 t4 t3 t2 t1 t0 d7 d6 d5 d4 d3 d2 d1 d0 out dump ready jewdac
* Needs the kit's device models first (doc/user_deck.sp, and the README's section on using the DAC in
* your own deck: the model lines of each corner and the HSPICE-mode rule).
*
* The paths below are relative to this file: ngspice (checked with ngspice-45) looks for a relative
* .include first in the folder of the file that holds the line, so this file works from any working
* directory and from any deck that names it by a relative or whole path.
*
* Unit array: the schematic, cells/jewdac_array.spice (written by scripts/gen_array.py from the site
* map, and checked against the drawn array by LVS in signoff/array.toml). The sign-off simulates the
* capacitance-only extraction of the drawn array instead (build/extracted/jewdac_array.spice, from
* `make pex`, not committed). Both hold the same 287 active units with the drawn junction areas; the
* extraction adds the dummies (gate, source and drain on vdd: no current) and 119 wiring capacitors on
* the element nets. DC figures (sweeps, full scale, compliance, supply current) are the same from
* either; for transients as the sign-off ran them (settling, glitch, mode changes, power-up), put
*     .include ../build/extracted/jewdac_array.spice
* in place of the jewdac_array line below (after `make pex`): one definition of jewdac_array only.
.include jewdac_detector.spice
.include jewdac_opamp.spice
.include jewdac_vtoi.spice
.include jewdac_bias.spice
.include jewdac_array.spice
.include jewdac_swcell.spice
.include jewdac_decoder.spice
.include jewdac_driver.spice
.include jewdac.spice
