.subckt biquad inp inn tinp tinn rip rin rtp rtn xp xn outp outn vcm ibias vdd vss

* INPUT RESISTORS
* R1 is 2 kohm with the select switch in test_mux, which adds about 6 ohm at tt.
xr1p inp rip vss sky130_fd_pr__res_high_po w=5.73 l=33.9
xr1n inn rin vss sky130_fd_pr__res_high_po w=5.73 l=33.9
xr1tp tinp rtp vss sky130_fd_pr__res_high_po w=5.73 l=33.9
xr1tn tinn rtn vss sky130_fd_pr__res_high_po w=5.73 l=33.9

* FEEDBACK NETWORK
xr2p xp outp vss sky130_fd_pr__res_high_po w=5.73 l=34.0  ; 2 kohm, 0 dB against R1
xr2n xn outn vss sky130_fd_pr__res_high_po w=5.73 l=34.0
xr3p xp sp vss sky130_fd_pr__res_high_po w=5.73 l=7.53  ; 500 ohm, R3/R2 of 1/4 keeps its noise small
xr3n xn sn vss sky130_fd_pr__res_high_po w=5.73 l=7.53

* C1, 15.0 pF between xp and xn (30 pF to ground on each side)
* The unit sets the channel's -3 dB point at 10 MHz at tt with the notch bypassed.
xc1a xp xn sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xc1b xp xn sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xc1c xp xn sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xc1d xp xn sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xc1e xp xn sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xc1f xp xn sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xc1g xp xn sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xc1h xp xn sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xc1i xp xn sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74

* C2, 6.7 pF on each side
xc2pa sp outp sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xc2pb sp outp sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xc2pc sp outp sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xc2pd sp outp sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xc2na sn outn sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xc2nb sn outn sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xc2nc sn outn sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74
xc2nd sn outn sky130_fd_pr__cap_mim_m3_1 w=28.74 l=28.74

* OP-AMP
* The sum nodes go to opposite inputs, so outp is the inverse of inp.
* rz is held at 300 ohm. With 700 ohm the loop gain comes back to 0 dB near 1 GHz, because C2 holds the feedback
* factor near 1 there, and the gain margin at ss_cold falls to 5 dB.
xop sn sp outp outn vcm ibias vdd vss opamp2s itail=200 iout=450 rz=300

.ends biquad
