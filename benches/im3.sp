im3 bench: two tones at 1.0 and 1.2 MHz, 200 mVpp differential each at the output
.param incm=0.9
.param gain=0
.param notch=16 cbank=8 bypass=0 loopback=0 atsel=0 ramp=0 tramp=10u tbypass=1
* input peak per side of each tone, for 0.1 V differential peak at the output
.param tone={0.05/10**(gain/20)}
vap ap 0 dc {incm} sin({incm} {tone} 1meg 0 0 0)
vsp srcp ap dc 0 sin(0 {tone} 1.2meg 0 0 0)
van an 0 dc {incm} sin({incm} {tone} 1meg 0 0 180)
vsn srcn an dc 0 sin(0 {tone} 1.2meg 0 0 180)
vtp tsrcp 0 dc 0.9
vtn tsrcn 0 dc 0.9
.include benches/fixture.sp
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option reltol=1e-5
tran 2n 7u 0 2n
wrdata im3.dat v(outp)-v(outn)
.endc
.end
