power_up bench: 10 us supply ramp from 0 V, two start states
.param incm=0.9
.param gain=24 notch=31 cbank=0 bypass=1 loopback=0 atsel=0 ramp=1 tramp=10u tbypass=1
vsp srcp 0 dc 0 pwl(0 0 10u {incm})
vsn srcn 0 dc 0 pwl(0 0 10u {incm})
vtp tsrcp 0 dc 0 pwl(0 0 10u {incm})
vtn tsrcn 0 dc 0 pwl(0 0 10u {incm})
.include benches/fixture.sp
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* in bypass at GAIN 24, as the channel is normally started
tran 10n 25u 0 10n uic
wrdata power_up_0.dat v(vdd) v(outp) v(outn) v(xdut.bqp) v(xdut.bqn) v(xdut.pap) v(xdut.pan) v(xdut.tapp) v(xdut.tapn) v(xdut.xnc.ap) v(xdut.xnc.an) v(xdut.xnc.bp) v(xdut.xnc.bn) v(xdut.vcm)
destroy all
* at GAIN 0, where PGA A's inputs start lowest, with the notch enabled from the start,
* so that the Gm cells start up too
alterparam gain=0
alterparam bypass=0
reset
tran 10n 25u 0 10n uic
wrdata power_up_1.dat v(vdd) v(outp) v(outn) v(xdut.bqp) v(xdut.bqn) v(xdut.pap) v(xdut.pan) v(xdut.tapp) v(xdut.tapn) v(xdut.xnc.ap) v(xdut.xnc.an) v(xdut.xnc.bp) v(xdut.xnc.bn) v(xdut.vcm)
.endc
.end
