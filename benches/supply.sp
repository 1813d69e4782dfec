supply bench: channel current at NOTCH 31, notch enabled, test followers on PGA A's output
.param incm=0.9
.param gain=24 notch=31 cbank=8 bypass=0 loopback=0 atsel=3 ramp=0 tramp=10u tbypass=1
vsp srcp 0 dc {incm}
vsn srcn 0 dc {incm}
vtp tsrcp 0 dc {incm}
vtn tsrcn 0 dc {incm}
.include benches/fixture.sp
.control
set num_threads=1
tran 5n 3u
meas tran iavg avg i(vsup) from=2u to=3u
let idd = -1000*iavg
echo "idd_ma = $&idd"
.endc
.end
