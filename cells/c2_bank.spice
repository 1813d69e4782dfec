.subckt c2_bank bp bn c0 c1 c2 c3 vdd vss

* UNIT
* Every capacitor of the bank, and C3 in notch_core, is a 0.5 pF MIM unit (15.66 um square),
* so the layout is one array. The bottom plate of a switched unit faces its switch.

* FIXED PART
* One unit a side. The Gm cells add about 0.37 pF at node B, and the sum sets the top centre,
* which must stay above 30 MHz at ss_hot and NOTCH 31.
xcfp bp vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcfn bn vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* SWITCHED BITS
* Bit k is 2^(k+1) units. Each switch is 10 um of nfet per pF, which keeps Ron*C near 0.1 ns at ss_cold.
xcp0_0 bp sp0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcp0_1 bp sp0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xmp0 sp0 c0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcp1_0 bp sp1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcp1_1 bp sp1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcp1_2 bp sp1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcp1_3 bp sp1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xmp1 sp1 c1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcp2_0 bp sp2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcp2_1 bp sp2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcp2_2 bp sp2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcp2_3 bp sp2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcp2_4 bp sp2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcp2_5 bp sp2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcp2_6 bp sp2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcp2_7 bp sp2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xmp2 sp2 c2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcp3_0 bp sp3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcp3_1 bp sp3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcp3_2 bp sp3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcp3_3 bp sp3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcp3_4 bp sp3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcp3_5 bp sp3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcp3_6 bp sp3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcp3_7 bp sp3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcp3_8 bp sp3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcp3_9 bp sp3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcp3_10 bp sp3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcp3_11 bp sp3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcp3_12 bp sp3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcp3_13 bp sp3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcp3_14 bp sp3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcp3_15 bp sp3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xmp3 sp3 c3 vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=160.58 ps=160.58

xcn0_0 bn sn0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn0_1 bn sn0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xmn0 sn0 c0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcn1_0 bn sn1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn1_1 bn sn1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn1_2 bn sn1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn1_3 bn sn1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xmn1 sn1 c1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcn2_0 bn sn2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn2_1 bn sn2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn2_2 bn sn2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn2_3 bn sn2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn2_4 bn sn2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn2_5 bn sn2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn2_6 bn sn2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn2_7 bn sn2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xmn2 sn2 c2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcn3_0 bn sn3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn3_1 bn sn3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn3_2 bn sn3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn3_3 bn sn3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn3_4 bn sn3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn3_5 bn sn3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn3_6 bn sn3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn3_7 bn sn3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn3_8 bn sn3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn3_9 bn sn3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn3_10 bn sn3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn3_11 bn sn3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn3_12 bn sn3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn3_13 bn sn3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn3_14 bn sn3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcn3_15 bn sn3 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xmn3 sn3 c3 vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=160.58 ps=160.58

.ends c2_bank
