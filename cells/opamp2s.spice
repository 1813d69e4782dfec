.subckt opamp2s inp inn outp outn vcm ibias vdd vss itail=200 iout=400 cc=1000 rz=700
* Every current mirror is built from 10 uA fingers of one width and length, and its ratios are finger counts.
* Fingers of different widths fall in different model bins and gave mirror errors of 10 to 20 %.
.param tail_fingers={itail/10} stack_fingers={itail/20+1} sink_fingers={iout/10}
.param wout={0.2*iout} cside={sqrt(cc/2)-0.15} lrz={(rz-115)/114-0.247} csense={sqrt(cc/10)}

* BIAS
xmb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb1 vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb2 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode gate about 1.15 V below vdd

* nfet cascode gate
* A replica of one pair finger sits at the op-amp's own input common mode, which in the biquad follows the
* mixer (0.8 to 1.0 V) rather than vcm. The pair keeps 0.13 to 0.17 V of drain-source voltage at any input level.
xmb3 vbnc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb4 vbnc vbnc rep vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; one cascode finger
xrb rep srep vss sky130_fd_pr__res_high_po w=0.69 l=34 ; about 17 kohm at 10 uA
xmb5 vdd inp srep vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmb6 vdd inn srep vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmb7 srep ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=1.74 as=2.32 pd=12.87 ps=17.16 ; 10 uA a replica finger

* INPUT STAGE
xmt tail ibias vss vss sky130_fd_pr__nfet_01v8 w={4*tail_fingers} l=1 nf={tail_fingers} ad={0.58*tail_fingers} as={0.58*tail_fingers+1.16} pd={4.29*tail_fingers} ps={4.29*tail_fingers+8.58}
xm1 dp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.5 nf=10 ad=26.1 as=31.32 pd=182.9 ps=219.5 ; area for 0.8 mV sigma
xm2 dn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=180 l=0.5 nf=10 ad=26.1 as=31.32 pd=182.9 ps=219.5

* Each bleed pulls its side of the first stage down whenever the pair is cut off. The load carries no fixed part,
* so with the outputs at a rail the first stage always turns the output stage back towards vcm.
xm9 dp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm10 dn ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascodes and load, one finger for each 10 uA of the stack
* The pfet cascodes' sources sp/sn sit inside the common-mode loop alone, so the cascodes are short (L = 0.5,
* the W/L of a 12/1 finger): an L = 1 cascode's 0.7 pF of gate a side in the 200 uA op-amp puts a pole near
* 300 MHz there and costs about 14 deg of the common-mode feedback's margin.
xm3 o1n vbnc dp vss sky130_fd_pr__nfet_01v8_lvt w={8*stack_fingers} l=0.5 nf={stack_fingers} ad={1.16*stack_fingers} as={1.16*stack_fingers+2.32} pd={8.29*stack_fingers} ps={8.29*stack_fingers+16.58}
xm4 o1p vbnc dn vss sky130_fd_pr__nfet_01v8_lvt w={8*stack_fingers} l=0.5 nf={stack_fingers} ad={1.16*stack_fingers} as={1.16*stack_fingers+2.32} pd={8.29*stack_fingers} ps={8.29*stack_fingers+16.58}
xm5 o1n vbpc sp vdd sky130_fd_pr__pfet_01v8_lvt w={6*stack_fingers} l=0.5 nf={stack_fingers} ad={0.87*stack_fingers} as={0.87*stack_fingers+1.74} pd={6.29*stack_fingers} ps={6.29*stack_fingers+12.58}
xm6 o1p vbpc sn vdd sky130_fd_pr__pfet_01v8_lvt w={6*stack_fingers} l=0.5 nf={stack_fingers} ad={0.87*stack_fingers} as={0.87*stack_fingers+1.74} pd={6.29*stack_fingers} ps={6.29*stack_fingers+12.58}
xm7 sp cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w={2*stack_fingers} l=0.5 nf={stack_fingers} ad={0.29*stack_fingers} as={0.29*stack_fingers+0.58} pd={2.29*stack_fingers} ps={2.29*stack_fingers+4.58}
xm8 sn cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w={2*stack_fingers} l=0.5 nf={stack_fingers} ad={0.29*stack_fingers} as={0.29*stack_fingers+0.58} pd={2.29*stack_fingers} ps={2.29*stack_fingers+4.58}

* OUTPUT STAGE
* The output device is wide enough to keep the first stage above 0.6 V, which leaves the nfet cascode 0.16 V
* at ss_cold with the biquad's input common mode at 1.0 V.
xm11 outp o1n vdd vdd sky130_fd_pr__pfet_01v8 w={wout} l=0.18 nf=1 ad={0.29*wout} as={0.29*wout} pd={2*(wout+0.29)} ps={2*(wout+0.29)}
xm12 outn o1p vdd vdd sky130_fd_pr__pfet_01v8 w={wout} l=0.18 nf=1 ad={0.29*wout} as={0.29*wout} pd={2*(wout+0.29)} ps={2*(wout+0.29)}
xm13 outp ibias vss vss sky130_fd_pr__nfet_01v8 w={4*sink_fingers} l=1 nf={sink_fingers} ad={0.58*sink_fingers} as={0.58*sink_fingers+1.16} pd={4.29*sink_fingers} ps={4.29*sink_fingers+8.58}
xm14 outn ibias vss vss sky130_fd_pr__nfet_01v8 w={4*sink_fingers} l=1 nf={sink_fingers} ad={0.58*sink_fingers} as={0.58*sink_fingers+1.16} pd={4.29*sink_fingers} ps={4.29*sink_fingers+8.58}

* MILLER COMPENSATION
xrzp o1n zp vss sky130_fd_pr__res_high_po w=2.85 l={lrz}
xrzn o1p zn vss sky130_fd_pr__res_high_po w=2.85 l={lrz}
xccp zp outp sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}
xccn zn outn sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}

* COMMON-MODE FEEDBACK
* The sense pair copies the load 1:1, so at an even split each side carries exactly the stack current
* (half the tail plus a bleed). Its fingers match the input pair's, so ctail follows the tail node and the
* two tails err alike. A larger mirror ratio amplified the conductance that gmin stepping puts on cmfb into
* load current, which held the outputs near ground while the conductance was stepped down.
* The sense node carries the gate of xmc1 (about 0.4 pF at itail = 200), so the network has a pole at
* G/(Cs+Cg) below its zero at G/Cs. With about 370 kohm a side the pair sits at 1 to 4 MHz, over a decade
* below the loop's crossing, where it costs 1 to 3 deg. Above it the loop's gain is Cs/(Cs+Cg) of the pair's
* gm over the Miller capacitance, so Cs scales with cc (0.2 pF a side at 1 pF), which holds the crossing at
* 40 to 85 MHz in every op-amp, below the poles of cmfb and of the output stage.
xrsp outp sense vss sky130_fd_pr__res_high_po w=0.69 l=800
xrsn outn sense vss sky130_fd_pr__res_high_po w=0.69 l=800
xcsp outp sense sky130_fd_pr__cap_mim_m3_1 w={csense} l={csense}
xcsn outn sense sky130_fd_pr__cap_mim_m3_1 w={csense} l={csense}
xmct ctail ibias vss vss sky130_fd_pr__nfet_01v8 w={8*stack_fingers} l=1 nf={2*stack_fingers} ad={1.16*stack_fingers} as={1.16*stack_fingers+1.16} pd={8.58*stack_fingers} ps={8.58*stack_fingers+8.58}
xmc1 cmfb sense ctail vss sky130_fd_pr__nfet_01v8_lvt w={18*stack_fingers} l=0.5 nf={stack_fingers} ad={2.61*stack_fingers} as={2.61*stack_fingers+5.22} pd={18.29*stack_fingers} ps={18.29*stack_fingers+36.58}
xmc2 cref vcm ctail vss sky130_fd_pr__nfet_01v8_lvt w={18*stack_fingers} l=0.5 nf={stack_fingers} ad={2.61*stack_fingers} as={2.61*stack_fingers+5.22} pd={18.29*stack_fingers} ps={18.29*stack_fingers+36.58}

* Each diode sits under a copy of the load cascode, so it sees the load's drain voltage at every corner.
xmc5 cmfb vbpc cmfb_s vdd sky130_fd_pr__pfet_01v8_lvt w={6*stack_fingers} l=0.5 nf={stack_fingers} ad={0.87*stack_fingers} as={0.87*stack_fingers+1.74} pd={6.29*stack_fingers} ps={6.29*stack_fingers+12.58}
xmc3 cmfb_s cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w={2*stack_fingers} l=0.5 nf={stack_fingers} ad={0.29*stack_fingers} as={0.29*stack_fingers+0.58} pd={2.29*stack_fingers} ps={2.29*stack_fingers+4.58}
xmc6 cref vbpc cref_s vdd sky130_fd_pr__pfet_01v8_lvt w={6*stack_fingers} l=0.5 nf={stack_fingers} ad={0.87*stack_fingers} as={0.87*stack_fingers+1.74} pd={6.29*stack_fingers} ps={6.29*stack_fingers+12.58}
xmc4 cref_s cref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={2*stack_fingers} l=0.5 nf={stack_fingers} ad={0.29*stack_fingers} as={0.29*stack_fingers+0.58} pd={2.29*stack_fingers} ps={2.29*stack_fingers+4.58}
.ends opamp2s
