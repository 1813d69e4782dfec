* CHANNEL FIXTURE
* The deck sets .param gain notch cbank bypass loopback atsel ramp tramp tbypass incm and drives
* srcp/srcn (beat signal) and tsrcp/tsrcn (tester tone) around the input common mode incm.
* With ramp = 1 the supply, IREF and control levels rise from 0 over tramp.
* BYPASS flips at tbypass, which must come after tramp. The DC values of the code
* sources serve .op and .ac, so a bench can change a code with alter alone.

.include benches/parents.sp

.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}

* SUPPLY AND REFERENCE
* The DC values let source stepping ramp the supply and IREF: without them it steps nothing.
vsup vdd 0 dc {vdd} pwl(0 {vdd*(1-ramp)} {tramp} {vdd})
vref vref 0 dc {vdd} pwl(0 {vdd*(1-ramp)} {tramp} {vdd})
iref vref iref dc 10u pwl(0 {10u*(1-ramp)} {tramp} 10u)

* SOURCE IMPEDANCE
rsp srcp inp 100
rsn srcn inn 100
rtp tsrcp tin_p 100
rtn tsrcn tin_n 100

* CODES
vg0 g0 0 dc {vdd*bit(gain,0)} pwl(0 {vdd*(1-ramp)*bit(gain,0)} {tramp} {vdd*bit(gain,0)})
vg1 g1 0 dc {vdd*bit(gain,1)} pwl(0 {vdd*(1-ramp)*bit(gain,1)} {tramp} {vdd*bit(gain,1)})
vg2 g2 0 dc {vdd*bit(gain,2)} pwl(0 {vdd*(1-ramp)*bit(gain,2)} {tramp} {vdd*bit(gain,2)})
vg3 g3 0 dc {vdd*bit(gain,3)} pwl(0 {vdd*(1-ramp)*bit(gain,3)} {tramp} {vdd*bit(gain,3)})
vg4 g4 0 dc {vdd*bit(gain,4)} pwl(0 {vdd*(1-ramp)*bit(gain,4)} {tramp} {vdd*bit(gain,4)})
vn0 n0 0 dc {vdd*bit(notch,0)} pwl(0 {vdd*(1-ramp)*bit(notch,0)} {tramp} {vdd*bit(notch,0)})
vn1 n1 0 dc {vdd*bit(notch,1)} pwl(0 {vdd*(1-ramp)*bit(notch,1)} {tramp} {vdd*bit(notch,1)})
vn2 n2 0 dc {vdd*bit(notch,2)} pwl(0 {vdd*(1-ramp)*bit(notch,2)} {tramp} {vdd*bit(notch,2)})
vn3 n3 0 dc {vdd*bit(notch,3)} pwl(0 {vdd*(1-ramp)*bit(notch,3)} {tramp} {vdd*bit(notch,3)})
vn4 n4 0 dc {vdd*bit(notch,4)} pwl(0 {vdd*(1-ramp)*bit(notch,4)} {tramp} {vdd*bit(notch,4)})
vc0 c0 0 dc {vdd*bit(cbank,0)} pwl(0 {vdd*(1-ramp)*bit(cbank,0)} {tramp} {vdd*bit(cbank,0)})
vc1 c1 0 dc {vdd*bit(cbank,1)} pwl(0 {vdd*(1-ramp)*bit(cbank,1)} {tramp} {vdd*bit(cbank,1)})
vc2 c2 0 dc {vdd*bit(cbank,2)} pwl(0 {vdd*(1-ramp)*bit(cbank,2)} {tramp} {vdd*bit(cbank,2)})
vc3 c3 0 dc {vdd*bit(cbank,3)} pwl(0 {vdd*(1-ramp)*bit(cbank,3)} {tramp} {vdd*bit(cbank,3)})
vbyp bypass 0 dc {vdd*bypass} pwl(0 {vdd*(1-ramp)*bypass} {tramp} {vdd*bypass} {tbypass} {vdd*bypass} {tbypass+2n} {vdd*(1-bypass)})
vloop loopback 0 dc {vdd*loopback} pwl(0 {vdd*(1-ramp)*loopback} {tramp} {vdd*loopback})
va0 as0 0 dc {vdd*bit(atsel,0)} pwl(0 {vdd*(1-ramp)*bit(atsel,0)} {tramp} {vdd*bit(atsel,0)})
va1 as1 0 dc {vdd*bit(atsel,1)} pwl(0 {vdd*(1-ramp)*bit(atsel,1)} {tramp} {vdd*bit(atsel,1)})

* LOADS
cop outp 0 2p
con outn 0 2p
rout outp outn 20k
catp atp 0 10p
catn atn 0 10p

xdut vdd 0 inp inn tin_p tin_n outp outn atp atn iref g0 g1 g2 g3 g4 n0 n1 n2 n3 n4 c0 c1 c2 c3
+ bypass loopback as0 as1 glotch
