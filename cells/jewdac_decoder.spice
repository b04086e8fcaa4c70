* jewdac_decoder: 3-to-7 thermometer for d[7:5] and five delay-matched binary paths for d[4:0].
* Static CMOS on sky130_fd_pr__nfet_01v8 / pfet_01v8, all L = 0.15 um. Output 1 means the element is on:
*   s_uj = 1 when d[7:5] >= j (u1..u7, 32 units each); s_bk = d[k] (b0..b4, 2^k units).
* Every output is two stages from its pins:
*   stage 1: one input gate per bit (na nb nc n4..n0; NAND2 with en, below), all the same size, and every one of their
*            nets carries the same gate load (11 reference N widths + 11 reference P widths): the
*            binary nets and nc are made up with gate-only dummies, so all eight stage-1 delays match;
*   stage 2: one inverting gate per output on the inverted bits, sized by logical effort to the
*            reference inverter's drive (N 0.5 / P 1.2), each loaded by one driver input:
*     s_u1 = NAND3(na,nb,nc)   s_u2 = NAND2(na,nb)   s_u3 = OAI21: NOT(na & (nb | nc))
*     s_u4 = INV(na)           s_u5 = AOI21: NOT(na | nb & nc)
*     s_u6 = NOR2(na,nb)       s_u7 = NOR3(na,nb,nc)   s_bk = INV(nk)
* The 127 -> 128 step moves s_u4 and s_b0..s_b4, all INV after INV on equal loads: their 50 %
* crossings lie within 16 to 35 ps; all twelve on 0 <-> 255 within 40 to 64 ps (logic bench, four
* corners). Outputs that must hold while d[7:5] race (s_u3, s_u5) move up to 0.24 vdd for a few
* tens of ps; the drivers do not pass it (sw, swb move < 0.2 % of vdd).
* Every pin d presents the same input (N 3 / P 3.6).
* en (the V-to-I's ready, design review S1 and P3): stage 1 is a NAND2 of each bit with en, so with en
* low every inverted bit is 1 and every output 0: each element sits on dump until the bias is up.
* With en high each NAND2 is its bit's inverter again, all eight alike, so the delay matching holds.
.subckt jewdac_decoder vdd vss en d7 d6 d5 d4 d3 d2 d1 d0 s_b0 s_b1 s_b2 s_b3 s_b4 s_u1 s_u2 s_u3 s_u4
+ s_u5 s_u6 s_u7
* stage 1: input NAND2s (bit, en), three times the reference inverter's drive for a fan-out of about
* 3.7: N in series at W 3, twice the inverter's 1.5 (bit on top, en at vss), P in parallel at 3.6
XInaN  na d7 ia vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 2: 2 x 3x
XIeaN  ia en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 2: 2 x 3x
XInaP  na d7 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ 3x reference
XIeaP  na en vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ parallel: 3x
XInbN  nb d6 ib vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 2: 2 x 3x
XIebN  ib en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 2: 2 x 3x
XInbP  nb d6 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ 3x reference
XIebP  nb en vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ parallel: 3x
XIncN  nc d5 ic vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 2: 2 x 3x
XIecN  ic en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 2: 2 x 3x
XIncP  nc d5 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ 3x reference
XIecP  nc en vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ parallel: 3x
XIn4N  n4 d4 i4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 2: 2 x 3x
XIe4N  i4 en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 2: 2 x 3x
XIn4P  n4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ 3x reference
XIe4P  n4 en vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ parallel: 3x
XIn3N  n3 d3 i3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 2: 2 x 3x
XIe3N  i3 en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 2: 2 x 3x
XIn3P  n3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ 3x reference
XIe3P  n3 en vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ parallel: 3x
XIn2N  n2 d2 i2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 2: 2 x 3x
XIe2N  i2 en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 2: 2 x 3x
XIn2P  n2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ 3x reference
XIe2P  n2 en vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ parallel: 3x
XIn1N  n1 d1 i1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 2: 2 x 3x
XIe1N  i1 en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 2: 2 x 3x
XIn1P  n1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ 3x reference
XIe1P  n1 en vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ parallel: 3x
XIn0N  n0 d0 i0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 2: 2 x 3x
XIe0N  i0 en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ stack of 2: 2 x 3x
XIn0P  n0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ 3x reference
XIe0P  n0 en vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ parallel: 3x
* stage-1 load dummies: gate on the net, channel and body on the rail; nc and n0..n4 made up to
* the 11 N + 11 P reference widths that na and nb carry
XDcN   vss nc vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ nc carries 8 + 3
XDcP   vdd nc vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ nc carries 8 + 3
XD0N   vss n0 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ n0 carries 1 + 10
XD0P   vdd n0 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ n0 carries 1 + 10
XD1N   vss n1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ n1 carries 1 + 10
XD1P   vdd n1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ n1 carries 1 + 10
XD2N   vss n2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ n2 carries 1 + 10
XD2P   vdd n2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ n2 carries 1 + 10
XD3N   vss n3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ n3 carries 1 + 10
XD3P   vdd n3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ n3 carries 1 + 10
XD4N   vss n4 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ n4 carries 1 + 10
XD4P   vdd n4 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ n4 carries 1 + 10
* stage 2, thermometer
* s_u1 = NAND3: three N in series at 3x, P in parallel at 1x
XU1N1  s_u1 na u1a vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ stack of 3: 3x
XU1N2  u1a nb u1b vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ stack of 3: 3x
XU1N3  u1b nc vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ stack of 3: 3x
XU1P1  s_u1 na vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ parallel: 1x
XU1P2  s_u1 nb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ parallel: 1x
XU1P3  s_u1 nc vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ parallel: 1x
* s_u2 = NAND2
XU2N1  s_u2 na u2a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stack of 2: 2x
XU2N2  u2a nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stack of 2: 2x
XU2P1  s_u2 na vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ parallel: 1x
XU2P2  s_u2 nb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ parallel: 1x
* s_u3 = OAI21 NOT(na & (nb | nc)): N na in series with nb || nc; P na parallel to nb - nc series
XU3N1  s_u3 na u3a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stack of 2: 2x
XU3N2  u3a nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stack of 2: 2x
XU3N3  u3a nc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stack of 2: 2x
XU3P1  s_u3 na vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ alone: 1x
XU3P2  s_u3 nb u3b vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ stack of 2: 2x
XU3P3  u3b nc vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ stack of 2: 2x
* s_u4 = INV, the reference inverter
XU4N   s_u4 na vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ reference
XU4P   s_u4 na vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ reference
* s_u5 = AOI21 NOT(na | nb & nc): N na parallel to nb - nc series; P na in series with nb || nc
XU5N1  s_u5 na vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ alone: 1x
XU5N2  s_u5 nb u5a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stack of 2: 2x
XU5N3  u5a nc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stack of 2: 2x
XU5P1  s_u5 na u5b vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ stack of 2: 2x
XU5P2  u5b nb vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ stack of 2: 2x
XU5P3  u5b nc vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ stack of 2: 2x
* s_u6 = NOR2
XU6N1  s_u6 na vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parallel: 1x
XU6N2  s_u6 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parallel: 1x
XU6P1  s_u6 na u6a vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ stack of 2: 2x
XU6P2  u6a nb vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ stack of 2: 2x
* s_u7 = NOR3
XU7N1  s_u7 na vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parallel: 1x
XU7N2  s_u7 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parallel: 1x
XU7N3  s_u7 nc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parallel: 1x
XU7P1  s_u7 na u7a vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ stack of 3: 3x
XU7P2  u7a nb u7b vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ stack of 3: 3x
XU7P3  u7b nc vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ stack of 3: 3x
* stage 2, binary: the reference inverter, as s_u4
XB0N   s_b0 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ reference
XB0P   s_b0 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ reference
XB1N   s_b1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ reference
XB1P   s_b1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ reference
XB2N   s_b2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ reference
XB2P   s_b2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ reference
XB3N   s_b3 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ reference
XB3P   s_b3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ reference
XB4N   s_b4 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ reference
XB4P   s_b4 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ reference
.ends
