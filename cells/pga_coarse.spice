.subckt pga_coarse inp inn tapp tapn outp outn g3 g4 vcm ibias vdd vss

* CODE DECODE
* s<k> is high for GAIN[4:3] = k.
xi3n g3b g3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi3p g3b g3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xi4n g4b g4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi4p g4b g4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* code 0
xd0n0 s0 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd0n1 s0 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd0p0 d0 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3  ; two in series
xd0p1 s0 g4 d0 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
xs0n s0b s0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs0p s0b s0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
* code 1
xd1n0 s1 g3b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd1n1 s1 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd1p0 d1 g3b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
xd1p1 s1 g4 d1 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
xs1n s1b s1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs1p s1b s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
* code 2
xd2n0 s2 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd2n1 s2 g4b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd2p0 d2 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
xd2p1 s2 g4b d2 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
xs2n s2b s2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs2p s2b s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
* code 3
xd3n0 s3 g3b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd3n1 s3 g4b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd3p0 d3 g3b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
xd3p1 s3 g4b d3 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
xs3n s3b s3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs3p s3b s3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* INPUT P
* Rin is Ra + Rb, 3 kohm units of 5.73 um res_high_po, with the notch node between them.
xrap_0 inp tapp vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrbp_0 tapp rip vss sky130_fd_pr__res_high_po w=5.73 l=51.68
* damping RC to vcm, about 1.5 kohm and 2 pF, so the notch node stays low and resistive where
* PGA A loses its virtual ground
xrdp tapp dmpp vss sky130_fd_pr__res_high_po w=2.85 l=12.7
xcdp dmpp vcm sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
* always-on switch with the same Ron/R as the feedback switches
xsipn rip vdd vgn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsipp rip vss vgn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* FEEDBACK P
* 6 kohm * 1, 2.512, 6.310 and 15.85. Switch widths scale with 1/Rf for equal Ron/R, and
* each lead capacitor gives Cf*Rf = Csum*Rin.
xrfp0_0 outp rfp0_1 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp0_1 rfp0_1 bp0 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xcfp0 outp bp0 sky130_fd_pr__cap_mim_m3_1 w=15.82 l=15.82
xsfp0n bp0 s0 vgn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsfp0p bp0 s0b vgn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrfp1_0 outp rfp1_1 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp1_1 rfp1_1 rfp1_2 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp1_2 rfp1_2 rfp1_3 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp1_3 rfp1_3 rfp1_4 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp1_4 rfp1_4 bp1 vss sky130_fd_pr__res_high_po w=5.73 l=52.94
xcfp1 outp bp1 sky130_fd_pr__cap_mim_m3_1 w=10.46 l=10.46
xsfp1n bp1 s1 vgn vss sky130_fd_pr__nfet_01v8_lvt w=15.92 l=0.15 nf=1 ad=4.617 as=4.617 pd=32.42 ps=32.42
xsfp1p bp1 s1b vgn vdd sky130_fd_pr__pfet_01v8_lvt w=7.96 l=0.35 nf=1 ad=2.308 as=2.308 pd=16.5 ps=16.5
xrfp2_0 outp rfp2_1 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp2_1 rfp2_1 rfp2_2 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp2_2 rfp2_2 rfp2_3 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp2_3 rfp2_3 rfp2_4 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp2_4 rfp2_4 rfp2_5 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp2_5 rfp2_5 rfp2_6 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp2_6 rfp2_6 rfp2_7 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp2_7 rfp2_7 rfp2_8 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp2_8 rfp2_8 rfp2_9 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp2_9 rfp2_9 rfp2_10 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp2_10 rfp2_10 rfp2_11 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp2_11 rfp2_11 rfp2_12 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp2_12 rfp2_12 bp2 vss sky130_fd_pr__res_high_po w=5.73 l=31.51
xcfp2 outp bp2 sky130_fd_pr__cap_mim_m3_1 w=9.47 l=9.47
xsfp2n bp2 s2 vgn vss sky130_fd_pr__nfet_01v8_lvt w=6.34 l=0.15 nf=1 ad=1.839 as=1.839 pd=13.26 ps=13.26
xsfp2p bp2 s2b vgn vdd sky130_fd_pr__pfet_01v8_lvt w=3.17 l=0.35 nf=1 ad=0.919 as=0.919 pd=6.92 ps=6.92
* The top code is a tee, two 14.2 kohm arms with a 3 kohm shunt to the midpoint tm3 that the
* two sides share. A single 95 kohm line carries about 1 pF of poly capacitance and lagged
* some 60 deg at 10 MHz.
xrtp3_0 outp rtp3_1 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrtp3_1 rtp3_1 rtp3_2 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrtp3_2 rtp3_2 rtp3_3 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrtp3_3 rtp3_3 rtp3_4 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrtp3_4 rtp3_4 tp3 vss sky130_fd_pr__res_high_po w=5.73 l=36.75
xrfp3_0 tp3 rfp3_1 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp3_1 rfp3_1 rfp3_2 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp3_2 rfp3_2 rfp3_3 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp3_3 rfp3_3 rfp3_4 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfp3_4 rfp3_4 bp3 vss sky130_fd_pr__res_high_po w=5.73 l=36.75
xrs3_0 tp3 tm3 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xcfp3 outp bp3 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xsfp3n bp3 s3 vgn vss sky130_fd_pr__nfet_01v8_lvt w=14.43 l=0.15 nf=1 ad=4.185 as=4.185 pd=29.44 ps=29.44
xsfp3p bp3 s3b vgn vdd sky130_fd_pr__pfet_01v8_lvt w=7.22 l=0.35 nf=1 ad=2.094 as=2.094 pd=15.02 ps=15.02

* INPUT N
xran_0 inn tapn vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrbn_0 tapn rin vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrdn tapn dmpn vss sky130_fd_pr__res_high_po w=2.85 l=12.7
xcdn dmpn vcm sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xsinn rin vdd vgp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsinp rin vss vgp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* FEEDBACK N
xrfn0_0 outn rfn0_1 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn0_1 rfn0_1 bn0 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xcfn0 outn bn0 sky130_fd_pr__cap_mim_m3_1 w=15.82 l=15.82
xsfn0n bn0 s0 vgp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsfn0p bn0 s0b vgp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrfn1_0 outn rfn1_1 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn1_1 rfn1_1 rfn1_2 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn1_2 rfn1_2 rfn1_3 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn1_3 rfn1_3 rfn1_4 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn1_4 rfn1_4 bn1 vss sky130_fd_pr__res_high_po w=5.73 l=52.94
xcfn1 outn bn1 sky130_fd_pr__cap_mim_m3_1 w=10.46 l=10.46
xsfn1n bn1 s1 vgp vss sky130_fd_pr__nfet_01v8_lvt w=15.92 l=0.15 nf=1 ad=4.617 as=4.617 pd=32.42 ps=32.42
xsfn1p bn1 s1b vgp vdd sky130_fd_pr__pfet_01v8_lvt w=7.96 l=0.35 nf=1 ad=2.308 as=2.308 pd=16.5 ps=16.5
xrfn2_0 outn rfn2_1 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn2_1 rfn2_1 rfn2_2 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn2_2 rfn2_2 rfn2_3 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn2_3 rfn2_3 rfn2_4 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn2_4 rfn2_4 rfn2_5 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn2_5 rfn2_5 rfn2_6 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn2_6 rfn2_6 rfn2_7 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn2_7 rfn2_7 rfn2_8 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn2_8 rfn2_8 rfn2_9 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn2_9 rfn2_9 rfn2_10 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn2_10 rfn2_10 rfn2_11 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn2_11 rfn2_11 rfn2_12 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn2_12 rfn2_12 bn2 vss sky130_fd_pr__res_high_po w=5.73 l=31.51
xcfn2 outn bn2 sky130_fd_pr__cap_mim_m3_1 w=9.47 l=9.47
xsfn2n bn2 s2 vgp vss sky130_fd_pr__nfet_01v8_lvt w=6.34 l=0.15 nf=1 ad=1.839 as=1.839 pd=13.26 ps=13.26
xsfn2p bn2 s2b vgp vdd sky130_fd_pr__pfet_01v8_lvt w=3.17 l=0.35 nf=1 ad=0.919 as=0.919 pd=6.92 ps=6.92
xrtn3_0 outn rtn3_1 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrtn3_1 rtn3_1 rtn3_2 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrtn3_2 rtn3_2 rtn3_3 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrtn3_3 rtn3_3 rtn3_4 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrtn3_4 rtn3_4 tn3 vss sky130_fd_pr__res_high_po w=5.73 l=36.75
xrfn3_0 tn3 rfn3_1 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn3_1 rfn3_1 rfn3_2 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn3_2 rfn3_2 rfn3_3 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn3_3 rfn3_3 rfn3_4 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xrfn3_4 rfn3_4 bn3 vss sky130_fd_pr__res_high_po w=5.73 l=36.75
xrs3n_0 tn3 tm3 vss sky130_fd_pr__res_high_po w=5.73 l=51.68
xcfn3 outn bn3 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xsfn3n bn3 s3 vgp vss sky130_fd_pr__nfet_01v8_lvt w=14.43 l=0.15 nf=1 ad=4.185 as=4.185 pd=29.44 ps=29.44
xsfn3p bn3 s3b vgp vdd sky130_fd_pr__pfet_01v8_lvt w=7.22 l=0.35 nf=1 ad=2.094 as=2.094 pd=15.02 ps=15.02

* AMPLIFIER
* Half the biquad's Cc, so the closed-loop pole stays well above 10 MHz at 24 dB.
xamp vgp vgn outp outn vcm ibias vdd vss opamp2s itail=200 iout=400 cc=500 rz=700
.ends pga_coarse
