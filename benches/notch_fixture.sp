* NOTCH CORE FIXTURE
* The notch core and its DAC as PGA A's input network sees them: the biquad's output
* through Ra = 3k, Rb = 3k to PGA A's virtual ground, and the 1.5k + 2 pF damping RC,
* modelled here by bench elements around a bench copy of VCM. The deck sets
* .param notch cbank bypass and drives srcp/srcn around 0 V.


.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 10u
vmid mid 0 {vdd/2}

* CODES
vn0 n0 0 dc {vdd*bit(notch,0)}
vn1 n1 0 dc {vdd*bit(notch,1)}
vn2 n2 0 dc {vdd*bit(notch,2)}
vn3 n3 0 dc {vdd*bit(notch,3)}
vn4 n4 0 dc {vdd*bit(notch,4)}
vc0 c0 0 dc {vdd*bit(cbank,0)}
vc1 c1 0 dc {vdd*bit(cbank,1)}
vc2 c2 0 dc {vdd*bit(cbank,2)}
vc3 c3 0 dc {vdd*bit(cbank,3)}
vbyp bypass 0 dc {vdd*bypass}

* SOURCE NETWORK
vdp bqp mid dc 0 ac 0.5
vdn bqn mid dc 0 ac 0.5 180
rap bqp tapp 3k
ran bqn tapn 3k
rbp tapp mid 3k
rbn tapn mid 3k
rdp tapp dp 1.5k
rdn tapn dn 1.5k
cdp dp mid 2p
cdn dn mid 2p

* OP-AMP BIAS LOADS
* nfet diodes as the op-amps' bias inputs present them
xdq ib_bq ib_bq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xda ib_pa ib_pa 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdb ib_pb ib_pb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdm ib_mux ib_mux 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

xbias iref n0 n1 n2 n3 n4 bypass vcm ib_bq ib_pa ib_pb ib_mux it1 it2 vdd 0 bias_dac
xnc tapp tapn bypass c0 c1 c2 c3 it1 it2 vcm vdd 0 notch_core
