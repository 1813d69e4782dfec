.subckt gm_cell inp inn outp outn ibias vcm vcn vdd vss

* TAIL MIRRORS
* Every nfet mirror uses 3 um fingers at l=1, so that its ratios are finger counts.
xmd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xt1 s1 ibias vss vss sky130_fd_pr__nfet_01v8 w=144 l=1 nf=48 ad=41.76 as=41.76 pd=288.58 ps=288.58   ; 6 ibias a side
xt2 s2 ibias vss vss sky130_fd_pr__nfet_01v8 w=144 l=1 nf=48 ad=41.76 as=41.76 pd=288.58 ps=288.58
xtr sr ibias vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=6 ad=5.22 as=5.22 pd=36.58 ps=36.58   ; replica, one eighth of a side
xtk sm ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58   ; returns the gate-drive current
xtc vbc ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xta ca ibias vss vss sky130_fd_pr__nfet_01v8 w=36 l=1 nf=12 ad=10.44 as=10.44 pd=72.58 ps=72.58   ; 1.5 ibias, the steered load's current
xtb cb ibias vss vss sky130_fd_pr__nfet_01v8 w=36 l=1 nf=12 ad=10.44 as=10.44 pd=72.58 ps=72.58

* INPUT PAIR
* Each side has its own tail and the degeneration sits between the two sources, so it drops no DC.
* The pair runs at about 2.5 V^-1 of gm per tail current, which keeps the compression at
* 150 mV peak differential below 1% at the upper codes.
xm1 dn inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=16 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm2 dp inn s2 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=16 ad=23.2 as=23.2 pd=160.58 ps=160.58
xn1 outn vcn dn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58   ; short and narrow to keep the cascode pole above 1 GHz
xn2 outp vcn dp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* DEGENERATION
* Two triode halves between the sources. Their gate sits above the midpoint by the Vgs of xmt plus
* the drop of the gate-drive current on xrg, so their conductance follows the tail current and gm
* follows the DAC code while the linear range stays put. Both ends swing in antiphase, which cancels
* the triode square term.
xr1 s1 vg sm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr2 s2 vg sm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt gt gt sm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; matches xr1 and xr2 so their threshold drops out
xrg vg gt vss sky130_fd_pr__res_high_po w=0.69 l=53.05   ; 25 kohm, sets gm per unit of tail current
xpr vg vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; gate drive, ibias/2

* REPLICA HALF CELL
* One eighth of a side with its input at vcm. Its load current equals its tail current, so the fixed
* loads that mirror it match the tails without trimming by the CMFB.
xmrp dr vcm sr vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnrp vbp vcn dr vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpb pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpbc vbp vbc pb vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpc vbc vbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; leaves about 0.4 V across the loads

* NEWTON KEEPERS
* A cascoded diode leaves its gate node with no DC path while the cascode is off, and in the channel
* Newton then failed at most C2 codes of NOTCH 16. These weak plain diodes give vbp, cmc and cmd a
* path of their own at the cost of about 1% of their current (-4 mV of common mode). They are short
* and narrow, because xph2's gate sits on cmc.
xph1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=4.8 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xph2 cmc cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=4.8 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xph3 cmd cmd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=4.8 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* LOADS
* Three quarters of each load is fixed from the replica and one quarter is steered by the CMFB.
* The quarter gives the loop a range of +-25% of the tail current and keeps the cmc pole light.
xf1 ln vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=1 nf=36 ad=20.88 as=20.88 pd=144.58 ps=144.58
xf2 lp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=1 nf=36 ad=20.88 as=20.88 pd=144.58 ps=144.58
xl1 ln cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
xl2 lp cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
xc1 outn vbc ln vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=48 ad=27.84 as=27.84 pd=192.58 ps=192.58
xc2 outp vbc lp vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=48 ad=27.84 as=27.84 pd=192.58 ps=192.58

* CMFB
* Each pair compares one output with vcm, so a differential swing cancels in the sum at cmc.
* The drains of xm5 and xm7 go to a copy of the cmc diode to keep both sides of a pair at the same Vds.
* The cmc diode matches xl1 and xl2 one to one at their current, which doubles its gm for a fifth
* more gate on cmc and keeps the cmc pole well above the loop's crossing (20 to 45 MHz at CBANK 0,
* where little capacitance sits on node B).
xpy py cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpyc cmc vbc py vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpd pd cmd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpdc cmd vbc pd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm5 cmd outp ca vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6 cmc vcm ca vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7 cmd outn cb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm8 cmc vcm cb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends gm_cell
