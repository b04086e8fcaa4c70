jewdac unit mismatch: within-run spread of unit currents in both ranges (review finding F5)
* Each range has its own bias generator and unit array (for the reference units and vbp) and
* 64 separate test units, exact copies of the array unit, gates on that range's vbp. Each
* test unit's drain goes through its own 0 V sense source to a node held by an ideal buffer at
* the reference element's drain voltage er, so the test units see the array's own VSG and VSD.
* Prints sigma_hi_pct and sigma_lo_pct = 100 sigma(I)/mean(I) over the test units of one run,
* and the mean unit current in LSB (unit_hi_lsb, unit_lo_lsb). Run with samples for mismatch.
.option reltol=1e-6
vdd vdd 0 {vdd}
vss vss 0 0
* ---- high range: iref = 32 LSB = 8.0314uA
isk_hi iref_hi vss 8.0314u
* the vbc generator's 4 LSB (ibc), which the V-to-I sources in the DAC; pd held low
iibc_hi vdd ibc_hi 1.00393u
xbias_hi vdd vss vss iref_hi ibc_hi er_hi vbp_hi vbc_hi ready_hi jewdac_bias
xarr_hi vdd vbp_hi er_hi d_hi d_hi d_hi d_hi d_hi d_hi d_hi d_hi d_hi d_hi d_hi d_hi jewdac_array
e_hi d_hi 0 er_hi 0 1
XThi0 shi0 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi0 shi0 d_hi 0
XThi1 shi1 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi1 shi1 d_hi 0
XThi2 shi2 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi2 shi2 d_hi 0
XThi3 shi3 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi3 shi3 d_hi 0
XThi4 shi4 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi4 shi4 d_hi 0
XThi5 shi5 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi5 shi5 d_hi 0
XThi6 shi6 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi6 shi6 d_hi 0
XThi7 shi7 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi7 shi7 d_hi 0
XThi8 shi8 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi8 shi8 d_hi 0
XThi9 shi9 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi9 shi9 d_hi 0
XThi10 shi10 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi10 shi10 d_hi 0
XThi11 shi11 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi11 shi11 d_hi 0
XThi12 shi12 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi12 shi12 d_hi 0
XThi13 shi13 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi13 shi13 d_hi 0
XThi14 shi14 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi14 shi14 d_hi 0
XThi15 shi15 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi15 shi15 d_hi 0
XThi16 shi16 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi16 shi16 d_hi 0
XThi17 shi17 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi17 shi17 d_hi 0
XThi18 shi18 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi18 shi18 d_hi 0
XThi19 shi19 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi19 shi19 d_hi 0
XThi20 shi20 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi20 shi20 d_hi 0
XThi21 shi21 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi21 shi21 d_hi 0
XThi22 shi22 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi22 shi22 d_hi 0
XThi23 shi23 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi23 shi23 d_hi 0
XThi24 shi24 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi24 shi24 d_hi 0
XThi25 shi25 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi25 shi25 d_hi 0
XThi26 shi26 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi26 shi26 d_hi 0
XThi27 shi27 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi27 shi27 d_hi 0
XThi28 shi28 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi28 shi28 d_hi 0
XThi29 shi29 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi29 shi29 d_hi 0
XThi30 shi30 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi30 shi30 d_hi 0
XThi31 shi31 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi31 shi31 d_hi 0
XThi32 shi32 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi32 shi32 d_hi 0
XThi33 shi33 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi33 shi33 d_hi 0
XThi34 shi34 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi34 shi34 d_hi 0
XThi35 shi35 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi35 shi35 d_hi 0
XThi36 shi36 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi36 shi36 d_hi 0
XThi37 shi37 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi37 shi37 d_hi 0
XThi38 shi38 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi38 shi38 d_hi 0
XThi39 shi39 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi39 shi39 d_hi 0
XThi40 shi40 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi40 shi40 d_hi 0
XThi41 shi41 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi41 shi41 d_hi 0
XThi42 shi42 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi42 shi42 d_hi 0
XThi43 shi43 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi43 shi43 d_hi 0
XThi44 shi44 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi44 shi44 d_hi 0
XThi45 shi45 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi45 shi45 d_hi 0
XThi46 shi46 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi46 shi46 d_hi 0
XThi47 shi47 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi47 shi47 d_hi 0
XThi48 shi48 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi48 shi48 d_hi 0
XThi49 shi49 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi49 shi49 d_hi 0
XThi50 shi50 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi50 shi50 d_hi 0
XThi51 shi51 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi51 shi51 d_hi 0
XThi52 shi52 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi52 shi52 d_hi 0
XThi53 shi53 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi53 shi53 d_hi 0
XThi54 shi54 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi54 shi54 d_hi 0
XThi55 shi55 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi55 shi55 d_hi 0
XThi56 shi56 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi56 shi56 d_hi 0
XThi57 shi57 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi57 shi57 d_hi 0
XThi58 shi58 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi58 shi58 d_hi 0
XThi59 shi59 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi59 shi59 d_hi 0
XThi60 shi60 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi60 shi60 d_hi 0
XThi61 shi61 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi61 shi61 d_hi 0
XThi62 shi62 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi62 shi62 d_hi 0
XThi63 shi63 vbp_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmhi63 shi63 d_hi 0
* ---- low range: iref = 32 LSB = 2.00784uA
isk_lo iref_lo vss 2.00784u
iibc_lo vdd ibc_lo 0.25098u
xbias_lo vdd vss vss iref_lo ibc_lo er_lo vbp_lo vbc_lo ready_lo jewdac_bias
xarr_lo vdd vbp_lo er_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo d_lo jewdac_array
e_lo d_lo 0 er_lo 0 1
XTlo0 slo0 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo0 slo0 d_lo 0
XTlo1 slo1 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo1 slo1 d_lo 0
XTlo2 slo2 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo2 slo2 d_lo 0
XTlo3 slo3 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo3 slo3 d_lo 0
XTlo4 slo4 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo4 slo4 d_lo 0
XTlo5 slo5 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo5 slo5 d_lo 0
XTlo6 slo6 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo6 slo6 d_lo 0
XTlo7 slo7 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo7 slo7 d_lo 0
XTlo8 slo8 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo8 slo8 d_lo 0
XTlo9 slo9 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo9 slo9 d_lo 0
XTlo10 slo10 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo10 slo10 d_lo 0
XTlo11 slo11 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo11 slo11 d_lo 0
XTlo12 slo12 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo12 slo12 d_lo 0
XTlo13 slo13 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo13 slo13 d_lo 0
XTlo14 slo14 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo14 slo14 d_lo 0
XTlo15 slo15 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo15 slo15 d_lo 0
XTlo16 slo16 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo16 slo16 d_lo 0
XTlo17 slo17 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo17 slo17 d_lo 0
XTlo18 slo18 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo18 slo18 d_lo 0
XTlo19 slo19 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo19 slo19 d_lo 0
XTlo20 slo20 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo20 slo20 d_lo 0
XTlo21 slo21 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo21 slo21 d_lo 0
XTlo22 slo22 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo22 slo22 d_lo 0
XTlo23 slo23 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo23 slo23 d_lo 0
XTlo24 slo24 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo24 slo24 d_lo 0
XTlo25 slo25 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo25 slo25 d_lo 0
XTlo26 slo26 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo26 slo26 d_lo 0
XTlo27 slo27 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo27 slo27 d_lo 0
XTlo28 slo28 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo28 slo28 d_lo 0
XTlo29 slo29 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo29 slo29 d_lo 0
XTlo30 slo30 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo30 slo30 d_lo 0
XTlo31 slo31 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo31 slo31 d_lo 0
XTlo32 slo32 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo32 slo32 d_lo 0
XTlo33 slo33 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo33 slo33 d_lo 0
XTlo34 slo34 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo34 slo34 d_lo 0
XTlo35 slo35 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo35 slo35 d_lo 0
XTlo36 slo36 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo36 slo36 d_lo 0
XTlo37 slo37 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo37 slo37 d_lo 0
XTlo38 slo38 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo38 slo38 d_lo 0
XTlo39 slo39 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo39 slo39 d_lo 0
XTlo40 slo40 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo40 slo40 d_lo 0
XTlo41 slo41 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo41 slo41 d_lo 0
XTlo42 slo42 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo42 slo42 d_lo 0
XTlo43 slo43 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo43 slo43 d_lo 0
XTlo44 slo44 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo44 slo44 d_lo 0
XTlo45 slo45 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo45 slo45 d_lo 0
XTlo46 slo46 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo46 slo46 d_lo 0
XTlo47 slo47 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo47 slo47 d_lo 0
XTlo48 slo48 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo48 slo48 d_lo 0
XTlo49 slo49 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo49 slo49 d_lo 0
XTlo50 slo50 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo50 slo50 d_lo 0
XTlo51 slo51 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo51 slo51 d_lo 0
XTlo52 slo52 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo52 slo52 d_lo 0
XTlo53 slo53 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo53 slo53 d_lo 0
XTlo54 slo54 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo54 slo54 d_lo 0
XTlo55 slo55 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo55 slo55 d_lo 0
XTlo56 slo56 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo56 slo56 d_lo 0
XTlo57 slo57 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo57 slo57 d_lo 0
XTlo58 slo58 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo58 slo58 d_lo 0
XTlo59 slo59 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo59 slo59 d_lo 0
XTlo60 slo60 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo60 slo60 d_lo 0
XTlo61 slo61 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo61 slo61 d_lo 0
XTlo62 slo62 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo62 slo62 d_lo 0
XTlo63 slo63 vbp_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
vmlo63 slo63 d_lo 0
.control
set num_threads=1
op
let s1 = 0
let s2 = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let ik = i(vmhi{$k})
  let s1 = s1 + ik
  let s2 = s2 + ik * ik
end
let mu = s1 / 64
let sd = sqrt((s2 - 64 * mu * mu) / 63)
let pct = 100 * sd / mu
let ulsb = mu / 251.0e-9
echo "sigma_hi_pct = $&pct"
echo "unit_hi_lsb = $&ulsb"
let s1 = 0
let s2 = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let ik = i(vmlo{$k})
  let s1 = s1 + ik
  let s2 = s2 + ik * ik
end
let mu = s1 / 64
let sd = sqrt((s2 - 64 * mu * mu) / 63)
let pct = 100 * sd / mu
let ulsb = mu / 62.745e-9
echo "sigma_lo_pct = $&pct"
echo "unit_lo_lsb = $&ulsb"
.endc
.end
