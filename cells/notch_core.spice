.include gm_cell.spice
.include c2_bank.spice

.subckt notch_core np nn bypass c0 c1 c2 c3 it1 it2 vcm vdd vss

* CONTROL
xminv enable bypass vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpinv enable bypass vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BYPASS SWITCHES
xmswp np enable sp vss sky130_fd_pr__nfet_01v8_lvt w=220 l=0.15 nf=44 ad=63.8 as=63.8 pd=440.58 ps=440.58   ; Ron <= 30 ohm at ss_cold, gate overdrive is only vdd/2
xpswp np bypass sp vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmswn nn enable sn vss sky130_fd_pr__nfet_01v8_lvt w=220 l=0.15 nf=44 ad=63.8 as=63.8 pd=440.58 ps=440.58
xpswn nn bypass sn vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=17.4 as=17.4 pd=120.58 ps=120.58

* C3
* Four 0.5 pF units a side, bottom plate on the switch side. A larger C3 widens the notch into the
* top of the channel (3 pF cost 1.95 dB at 10 MHz at ss_hot).
xc3p0 ap sp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc3p1 ap sp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc3p2 ap sp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc3p3 ap sp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc3n0 an sn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc3n1 an sn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc3n2 an sn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xc3n3 an sn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* CLAMPS
* About 1 kohm to vcm on every floating node while bypassed. They hold the gyrator quiet while the
* tails collapse and settle the nodes within nanoseconds after power-up.
xmclap ap bypass vcm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmclan an bypass vcm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmclbp bp bypass vcm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmclbn bn bypass vcm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmclsp sp bypass vcm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmclsn sn bypass vcm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* CASCODE BIAS
* The nfet cascodes of both cells sit at 0.65 vdd, which leaves each pair about 0.25 V of Vds at every
* corner, because the pair's source follows vcm.
xrcn1 vdd vcn vss sky130_fd_pr__res_high_po w=0.35 l=75.4   ; 70 kohm
xrcn2 vcn vss vss sky130_fd_pr__res_high_po w=0.35 l=140   ; 130 kohm
xccn vcn vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* GYRATOR
xgm1 ap an bp bn it1 vcm vcn vdd vss gm_cell
xgm2 bn bp ap an it2 vcm vcn vdd vss gm_cell   ; crossed inputs give the inverting half of the gyrator
xbank bp bn c0 c1 c2 c3 vdd vss c2_bank

.ends notch_core
