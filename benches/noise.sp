noise bench: input-referred noise at GAIN 31 with the notch enabled at a mid code
.param incm=0.9
.param gain=31 notch=16 cbank=8 bypass=0 loopback=0 atsel=0 ramp=0 tramp=10u tbypass=1
vcmi srcn 0 dc {incm}
vind srcp srcn dc 0 ac 1
vtp tsrcp 0 dc {incm}
vtn tsrcn 0 dc {incm}
.include benches/fixture.sp
* ngspice's noise analysis refuses KLU, which [spice] options choose for every run
.options sparse
.control
set num_threads=1
noise v(outp,outn) vind lin 1 1meg 1meg
setplot noise1
let input_nv = 1e9*inoise_spectrum
let output_nv = 1e9*onoise_spectrum
echo "input_nv = $&input_nv"
echo "output_nv_gain31 = $&output_nv"
destroy all
alter vg0 dc=0
alter @vg0[pwl]=[ 0 0 1 0 ]
alter vg1 dc=0
alter @vg1[pwl]=[ 0 0 1 0 ]
alter vg2 dc=0
alter @vg2[pwl]=[ 0 0 1 0 ]
alter vg3 dc=0
alter @vg3[pwl]=[ 0 0 1 0 ]
alter vg4 dc=0
alter @vg4[pwl]=[ 0 0 1 0 ]
noise v(outp,outn) vind lin 1 1meg 1meg
setplot noise1
let output_nv0 = 1e9*onoise_spectrum
let input_nv0 = 1e9*inoise_spectrum
echo "output_nv_gain0 = $&output_nv0"
echo "input_nv_gain0 = $&input_nv0"
.endc
.end
