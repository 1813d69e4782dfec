.subckt pga_fine inp inn outp outn g0 g1 g2 vcm ibias vdd vss

* CODE DECODE
* s<k> is high for GAIN[2:0] = k, as a NOR of the literals that are 0 in k.
xi0n g0b g0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi0p g0b g0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xi1n g1b g1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi1p g1b g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xi2n g2b g2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2p g2b g2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* code 0
xd0n0 s0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd0n1 s0 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd0n2 s0 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd0p0 d0a g0 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66  ; three in series
xd0p1 d0b g1 d0a vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xd0p2 s0 g2 d0b vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xs0n s0b s0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs0p s0b s0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
* code 1
xd1n0 s1 g0b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd1n1 s1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd1n2 s1 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd1p0 d1a g0b vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xd1p1 d1b g1 d1a vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xd1p2 s1 g2 d1b vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xs1n s1b s1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs1p s1b s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
* code 2
xd2n0 s2 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd2n1 s2 g1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd2n2 s2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd2p0 d2a g0 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xd2p1 d2b g1b d2a vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xd2p2 s2 g2 d2b vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xs2n s2b s2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs2p s2b s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
* code 3
xd3n0 s3 g0b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd3n1 s3 g1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd3n2 s3 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd3p0 d3a g0b vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xd3p1 d3b g1b d3a vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xd3p2 s3 g2 d3b vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xs3n s3b s3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs3p s3b s3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
* code 4
xd4n0 s4 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd4n1 s4 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd4n2 s4 g2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd4p0 d4a g0 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xd4p1 d4b g1 d4a vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xd4p2 s4 g2b d4b vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xs4n s4b s4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs4p s4b s4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
* code 5
xd5n0 s5 g0b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd5n1 s5 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd5n2 s5 g2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd5p0 d5a g0b vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xd5p1 d5b g1 d5a vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xd5p2 s5 g2b d5b vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xs5n s5b s5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs5p s5b s5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
* code 6
xd6n0 s6 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd6n1 s6 g1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd6n2 s6 g2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd6p0 d6a g0 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xd6p1 d6b g1b d6a vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xd6p2 s6 g2b d6b vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xs6n s6b s6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs6p s6b s6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
* code 7
xd7n0 s7 g0b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd7n1 s7 g1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd7n2 s7 g2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd7p0 d7a g0b vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xd7p1 d7b g1b d7a vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xd7p2 s7 g2b d7b vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xs7n s7b s7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs7p s7b s7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* INPUT P
* 12 kohm of four 3 kohm units. Every gain resistor is built from the same unit, 5.73 um wide, so
* ratios hold to about 0.15 % (1 sigma) and track over the res corners.
xrap_0 inp rap_1 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrap_1 rap_1 rap_2 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrap_2 rap_2 rap_3 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrap_3 rap_3 rip vss sky130_fd_pr__res_high_po w=5.73 l=51.68
* always-on switch with the same Ron/R as the feedback switches
xsipn rip vdd vgn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsipp rip vss vgn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* FEEDBACK P
* One branch per code, 12 kohm * 10^(k/20). Each switch sits at the summing node, where the
* voltage stays at vcm, and its width scales with 1/Rf so Ron/R is the same in every branch.
* The lead capacitors give Cf*Rf = Csum*Rin, so the loop is the same at every code.
xrfp0_0 outp rfp0_1 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp0_1 rfp0_1 rfp0_2 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp0_2 rfp0_2 rfp0_3 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp0_3 rfp0_3 bp0 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xcfp0 outp bp0 sky130_fd_pr__cap_mim_m3_1 w=15.99 l=15.99
xsfp0n bp0 s0 vgn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsfp0p bp0 s0b vgn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrfp1_0 outp rfp1_1 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp1_1 rfp1_1 rfp1_2 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp1_2 rfp1_2 rfp1_3 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp1_3 rfp1_3 bp1 vss sky130_fd_pr__res_high_po w=5.73 l=77.53
xcfp1 outp bp1 sky130_fd_pr__cap_mim_m3_1 w=15.16 l=15.16
xsfp1n bp1 s1 vgn vss sky130_fd_pr__nfet_01v8_lvt w=17.82 l=0.15 nf=1 ad=5.168 as=5.168 pd=36.22 ps=36.22
xsfp1p bp1 s1b vgn vdd sky130_fd_pr__pfet_01v8_lvt w=8.91 l=0.35 nf=1 ad=2.584 as=2.584 pd=18.4 ps=18.4
xrfp2_0 outp rfp2_1 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp2_1 rfp2_1 rfp2_2 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp2_2 rfp2_2 rfp2_3 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp2_3 rfp2_3 rfp2_4 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp2_4 rfp2_4 bp2 vss sky130_fd_pr__res_high_po w=5.73 l=53.57
xcfp2 outp bp2 sky130_fd_pr__cap_mim_m3_1 w=14.41 l=14.41
xsfp2n bp2 s2 vgn vss sky130_fd_pr__nfet_01v8_lvt w=15.89 l=0.15 nf=1 ad=4.608 as=4.608 pd=32.36 ps=32.36
xsfp2p bp2 s2b vgn vdd sky130_fd_pr__pfet_01v8_lvt w=7.94 l=0.35 nf=1 ad=2.303 as=2.303 pd=16.46 ps=16.46
xrfp3_0 outp rfp3_1 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp3_1 rfp3_1 rfp3_2 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp3_2 rfp3_2 rfp3_3 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp3_3 rfp3_3 rfp3_4 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp3_4 rfp3_4 rfp3_5 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp3_5 rfp3_5 bp3 vss sky130_fd_pr__res_high_po w=5.73 l=33.15
xcfp3 outp bp3 sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xsfp3n bp3 s3 vgn vss sky130_fd_pr__nfet_01v8_lvt w=14.16 l=0.15 nf=1 ad=4.106 as=4.106 pd=28.9 ps=28.9
xsfp3p bp3 s3b vgn vdd sky130_fd_pr__pfet_01v8_lvt w=7.08 l=0.35 nf=1 ad=2.053 as=2.053 pd=14.74 ps=14.74
xrfp4_0 outp rfp4_1 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp4_1 rfp4_1 rfp4_2 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp4_2 rfp4_2 rfp4_3 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp4_3 rfp4_3 rfp4_4 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp4_4 rfp4_4 rfp4_5 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp4_5 rfp4_5 bp4 vss sky130_fd_pr__res_high_po w=5.73 l=69.66
xcfp4 outp bp4 sky130_fd_pr__cap_mim_m3_1 w=13.06 l=13.06
xsfp4n bp4 s4 vgn vss sky130_fd_pr__nfet_01v8_lvt w=12.62 l=0.15 nf=1 ad=3.66 as=3.66 pd=25.82 ps=25.82
xsfp4p bp4 s4b vgn vdd sky130_fd_pr__pfet_01v8_lvt w=6.31 l=0.35 nf=1 ad=1.83 as=1.83 pd=13.2 ps=13.2
xrfp5_0 outp rfp5_1 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp5_1 rfp5_1 rfp5_2 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp5_2 rfp5_2 rfp5_3 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp5_3 rfp5_3 rfp5_4 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp5_4 rfp5_4 rfp5_5 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp5_5 rfp5_5 rfp5_6 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp5_6 rfp5_6 bp5 vss sky130_fd_pr__res_high_po w=5.73 l=57.67
xcfp5 outp bp5 sky130_fd_pr__cap_mim_m3_1 w=12.48 l=12.48
xsfp5n bp5 s5 vgn vss sky130_fd_pr__nfet_01v8_lvt w=11.25 l=0.15 nf=1 ad=3.262 as=3.262 pd=23.08 ps=23.08
xsfp5p bp5 s5b vgn vdd sky130_fd_pr__pfet_01v8_lvt w=5.62 l=0.35 nf=1 ad=1.63 as=1.63 pd=11.82 ps=11.82
xrfp6_0 outp rfp6_1 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp6_1 rfp6_1 rfp6_2 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp6_2 rfp6_2 rfp6_3 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp6_3 rfp6_3 rfp6_4 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp6_4 rfp6_4 rfp6_5 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp6_5 rfp6_5 rfp6_6 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp6_6 rfp6_6 rfp6_7 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp6_7 rfp6_7 bp6 vss sky130_fd_pr__res_high_po w=5.73 l=50.68
xcfp6 outp bp6 sky130_fd_pr__cap_mim_m3_1 w=11.93 l=11.93
xsfp6n bp6 s6 vgn vss sky130_fd_pr__nfet_01v8_lvt w=10.02 l=0.15 nf=1 ad=2.906 as=2.906 pd=20.62 ps=20.62
xsfp6p bp6 s6b vgn vdd sky130_fd_pr__pfet_01v8_lvt w=5.01 l=0.35 nf=1 ad=1.453 as=1.453 pd=10.6 ps=10.6
xrfp7_0 outp rfp7_1 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp7_1 rfp7_1 rfp7_2 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp7_2 rfp7_2 rfp7_3 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp7_3 rfp7_3 rfp7_4 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp7_4 rfp7_4 rfp7_5 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp7_5 rfp7_5 rfp7_6 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp7_6 rfp7_6 rfp7_7 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp7_7 rfp7_7 rfp7_8 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp7_8 rfp7_8 bp7 vss sky130_fd_pr__res_high_po w=5.73 l=49.29
xcfp7 outp bp7 sky130_fd_pr__cap_mim_m3_1 w=11.47 l=11.47
xsfp7n bp7 s7 vgn vss sky130_fd_pr__nfet_01v8_lvt w=8.93 l=0.15 nf=1 ad=2.59 as=2.59 pd=18.44 ps=18.44
xsfp7p bp7 s7b vgn vdd sky130_fd_pr__pfet_01v8_lvt w=4.47 l=0.35 nf=1 ad=1.296 as=1.296 pd=9.52 ps=9.52

* INPUT N
xran_0 inn ran_1 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xran_1 ran_1 ran_2 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xran_2 ran_2 ran_3 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xran_3 ran_3 rin vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xsinn rin vdd vgp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsinp rin vss vgp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* FEEDBACK N
xrfn0_0 outn rfn0_1 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn0_1 rfn0_1 rfn0_2 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn0_2 rfn0_2 rfn0_3 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn0_3 rfn0_3 bn0 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xcfn0 outn bn0 sky130_fd_pr__cap_mim_m3_1 w=15.99 l=15.99
xsfn0n bn0 s0 vgp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsfn0p bn0 s0b vgp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrfn1_0 outn rfn1_1 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn1_1 rfn1_1 rfn1_2 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn1_2 rfn1_2 rfn1_3 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn1_3 rfn1_3 bn1 vss sky130_fd_pr__res_high_po w=5.73 l=77.53
xcfn1 outn bn1 sky130_fd_pr__cap_mim_m3_1 w=15.16 l=15.16
xsfn1n bn1 s1 vgp vss sky130_fd_pr__nfet_01v8_lvt w=17.82 l=0.15 nf=1 ad=5.168 as=5.168 pd=36.22 ps=36.22
xsfn1p bn1 s1b vgp vdd sky130_fd_pr__pfet_01v8_lvt w=8.91 l=0.35 nf=1 ad=2.584 as=2.584 pd=18.4 ps=18.4
xrfn2_0 outn rfn2_1 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn2_1 rfn2_1 rfn2_2 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn2_2 rfn2_2 rfn2_3 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn2_3 rfn2_3 rfn2_4 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn2_4 rfn2_4 bn2 vss sky130_fd_pr__res_high_po w=5.73 l=53.57
xcfn2 outn bn2 sky130_fd_pr__cap_mim_m3_1 w=14.41 l=14.41
xsfn2n bn2 s2 vgp vss sky130_fd_pr__nfet_01v8_lvt w=15.89 l=0.15 nf=1 ad=4.608 as=4.608 pd=32.36 ps=32.36
xsfn2p bn2 s2b vgp vdd sky130_fd_pr__pfet_01v8_lvt w=7.94 l=0.35 nf=1 ad=2.303 as=2.303 pd=16.46 ps=16.46
xrfn3_0 outn rfn3_1 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn3_1 rfn3_1 rfn3_2 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn3_2 rfn3_2 rfn3_3 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn3_3 rfn3_3 rfn3_4 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn3_4 rfn3_4 rfn3_5 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn3_5 rfn3_5 bn3 vss sky130_fd_pr__res_high_po w=5.73 l=33.15
xcfn3 outn bn3 sky130_fd_pr__cap_mim_m3_1 w=13.71 l=13.71
xsfn3n bn3 s3 vgp vss sky130_fd_pr__nfet_01v8_lvt w=14.16 l=0.15 nf=1 ad=4.106 as=4.106 pd=28.9 ps=28.9
xsfn3p bn3 s3b vgp vdd sky130_fd_pr__pfet_01v8_lvt w=7.08 l=0.35 nf=1 ad=2.053 as=2.053 pd=14.74 ps=14.74
xrfn4_0 outn rfn4_1 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn4_1 rfn4_1 rfn4_2 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn4_2 rfn4_2 rfn4_3 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn4_3 rfn4_3 rfn4_4 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn4_4 rfn4_4 rfn4_5 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn4_5 rfn4_5 bn4 vss sky130_fd_pr__res_high_po w=5.73 l=69.66
xcfn4 outn bn4 sky130_fd_pr__cap_mim_m3_1 w=13.06 l=13.06
xsfn4n bn4 s4 vgp vss sky130_fd_pr__nfet_01v8_lvt w=12.62 l=0.15 nf=1 ad=3.66 as=3.66 pd=25.82 ps=25.82
xsfn4p bn4 s4b vgp vdd sky130_fd_pr__pfet_01v8_lvt w=6.31 l=0.35 nf=1 ad=1.83 as=1.83 pd=13.2 ps=13.2
xrfn5_0 outn rfn5_1 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn5_1 rfn5_1 rfn5_2 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn5_2 rfn5_2 rfn5_3 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn5_3 rfn5_3 rfn5_4 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn5_4 rfn5_4 rfn5_5 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn5_5 rfn5_5 rfn5_6 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn5_6 rfn5_6 bn5 vss sky130_fd_pr__res_high_po w=5.73 l=57.67
xcfn5 outn bn5 sky130_fd_pr__cap_mim_m3_1 w=12.48 l=12.48
xsfn5n bn5 s5 vgp vss sky130_fd_pr__nfet_01v8_lvt w=11.25 l=0.15 nf=1 ad=3.262 as=3.262 pd=23.08 ps=23.08
xsfn5p bn5 s5b vgp vdd sky130_fd_pr__pfet_01v8_lvt w=5.62 l=0.35 nf=1 ad=1.63 as=1.63 pd=11.82 ps=11.82
xrfn6_0 outn rfn6_1 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn6_1 rfn6_1 rfn6_2 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn6_2 rfn6_2 rfn6_3 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn6_3 rfn6_3 rfn6_4 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn6_4 rfn6_4 rfn6_5 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn6_5 rfn6_5 rfn6_6 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn6_6 rfn6_6 rfn6_7 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn6_7 rfn6_7 bn6 vss sky130_fd_pr__res_high_po w=5.73 l=50.68
xcfn6 outn bn6 sky130_fd_pr__cap_mim_m3_1 w=11.93 l=11.93
xsfn6n bn6 s6 vgp vss sky130_fd_pr__nfet_01v8_lvt w=10.02 l=0.15 nf=1 ad=2.906 as=2.906 pd=20.62 ps=20.62
xsfn6p bn6 s6b vgp vdd sky130_fd_pr__pfet_01v8_lvt w=5.01 l=0.35 nf=1 ad=1.453 as=1.453 pd=10.6 ps=10.6
xrfn7_0 outn rfn7_1 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn7_1 rfn7_1 rfn7_2 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn7_2 rfn7_2 rfn7_3 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn7_3 rfn7_3 rfn7_4 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn7_4 rfn7_4 rfn7_5 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn7_5 rfn7_5 rfn7_6 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn7_6 rfn7_6 rfn7_7 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn7_7 rfn7_7 rfn7_8 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn7_8 rfn7_8 bn7 vss sky130_fd_pr__res_high_po w=5.73 l=49.29
xcfn7 outn bn7 sky130_fd_pr__cap_mim_m3_1 w=11.47 l=11.47
xsfn7n bn7 s7 vgp vss sky130_fd_pr__nfet_01v8_lvt w=8.93 l=0.15 nf=1 ad=2.59 as=2.59 pd=18.44 ps=18.44
xsfn7p bn7 s7b vgp vdd sky130_fd_pr__pfet_01v8_lvt w=4.47 l=0.35 nf=1 ad=1.296 as=1.296 pd=9.52 ps=9.52

* AMPLIFIER
xamp vgp vgn outp outn vcm ibias vdd vss opamp2s itail=120 iout=450 cc=1000 rz=700
.ends pga_fine
