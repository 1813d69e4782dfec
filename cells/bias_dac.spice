.subckt bias_dac iref n0 n1 n2 n3 n4 bypass vcm ib_bq ib_pa ib_pb ib_mux it1 it2 vdd vss

* REFERENCE
xmref iref iref vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpref vbp iref vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=66 l=2 nf=33 ad=19.14 as=19.14 pd=132.58 ps=132.58

* OP-AMP AND MUX BIAS
xpbq ib_bq vbp vdd vdd sky130_fd_pr__pfet_01v8 w=66 l=2 nf=33 ad=19.14 as=19.14 pd=132.58 ps=132.58   ; 10 uA each
xppa ib_pa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=66 l=2 nf=33 ad=19.14 as=19.14 pd=132.58 ps=132.58
xppb ib_pb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=66 l=2 nf=33 ad=19.14 as=19.14 pd=132.58 ps=132.58
xpmux ib_mux vbp vdd vdd sky130_fd_pr__pfet_01v8 w=66 l=2 nf=33 ad=19.14 as=19.14 pd=132.58 ps=132.58

* VCM DIVIDER
xrtop vdd vcm vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xrbot vcm vss vss sky130_fd_pr__res_high_po w=1.41 l=37.8
xcdt0 vdd vcm sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcdb0 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcdt1 vdd vcm sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcdb1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcdt2 vdd vcm sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcdb2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* CODE INVERTERS
xmi0 nb0 n0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi0 nb0 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi1 nb1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi1 nb1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi2 nb2 n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi2 nb2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi3 nb3 n3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi3 nb3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi4 nb4 n4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpi4 nb4 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmie enable bypass vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpie enable bypass vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* GM DAC REFERENCE
* The DAC has its own pfet diode, so nothing it switches reaches vbp and the op-amp bias.
xmdr vbd iref vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpdr vbd vbd vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=40 ad=23.2 as=23.2 pd=160.58 ps=160.58   ; 10 units of 1 uA: the drawn core needs 20 % more tail than the schematic for 30 MHz at ss_hot

* GM TAIL DAC
* Each output is 12 fixed units plus the binary code, one unit being four 2 um fingers at l=4,
* the finger of every device in the array. Unselected bits, and both whole outputs while
* bypassed, are steered to vss, so the array always conducts and a BYPASS edge moves only the
* drains. A diode as the steering sink left its node floating at high codes and cost the
* channel its DC operating point.
* One fixed unit of each output feeds its Gm cell directly, bypassed or not, so that the tail
* mirrors stay biased. With the whole tail switched, enabling the notch waited for about 2.6 pF
* of mirror gates to charge and left a slow differential disturbance at the notch node.
xk1 da1 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=88 l=4 nf=44 ad=25.52 as=25.52 pd=176.58 ps=176.58
xka1 it1 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; keep-alive unit
xu1_0 db1_0 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs1_0 da1 nb0 db1_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1_0 vss n0 db1_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu1_1 db1_1 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xs1_1 da1 nb1 db1_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1_1 vss n1 db1_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu1_2 db1_2 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
xs1_2 da1 nb2 db1_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1_2 vss n2 db1_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu1_3 db1_3 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=4 nf=32 ad=18.56 as=18.56 pd=128.58 ps=128.58
xs1_3 da1 nb3 db1_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1_3 vss n3 db1_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu1_4 db1_4 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=4 nf=64 ad=37.12 as=37.12 pd=256.58 ps=256.58
xs1_4 da1 nb4 db1_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1_4 vss n4 db1_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo1 it1 bypass da1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq1 vss enable da1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xk2 da2 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=88 l=4 nf=44 ad=25.52 as=25.52 pd=176.58 ps=176.58
xka2 it2 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; keep-alive unit
xu2_0 db2_0 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2_0 da2 nb0 db2_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2_0 vss n0 db2_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2_1 db2_1 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xs2_1 da2 nb1 db2_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2_1 vss n1 db2_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2_2 db2_2 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
xs2_2 da2 nb2 db2_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2_2 vss n2 db2_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2_3 db2_3 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=4 nf=32 ad=18.56 as=18.56 pd=128.58 ps=128.58
xs2_3 da2 nb3 db2_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2_3 vss n3 db2_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2_4 db2_4 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=4 nf=64 ad=37.12 as=37.12 pd=256.58 ps=256.58
xs2_4 da2 nb4 db2_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2_4 vss n4 db2_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo2 it2 bypass da2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq2 vss enable da2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58


.ends bias_dac
