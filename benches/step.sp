* escflash step bench: the input jumps between code centres once a conversion, at the start of each track
* phase, through rs_in (specification, Definitions, Step; order in meas/stimulus.py). meas/post.py prints
* code_errors (after two lead-in conversions) and vh_kick_lsb: the largest change of VH from the sampling
* instant (TRK's fall) to the start of the fine decision (CKBF's fall), over all 12 segment changes
* (design review DR1; second review, case 2).
.include ../netlist/escflash.spice
.include step_input.inc

vdd vdd 0 {vdd}
vrefh_src refh_src 0 {vrefh}
rrefh refh_src vrefh {rs_ref}
vrefl_src refl_src 0 {vrefl}
rrefl refl_src vrefl {rs_ref}
vclk_src clk_src 0 pulse({vdd} 0 {0.5/fclk - 25p} 50p 50p {0.5/fclk - 50p} {1/fclk})
rclk clk_src clk {rs_clk}
rin vsrc vin {rs_in}
vtest test 0 0
vseg1 seg1 0 0
vseg0 seg0 0 0

xdut vdd 0 vrefh vrefl vin clk test seg1 seg0 d3 d2 d1 d0 escflash
cd3 d3 0 10f
cd2 d2 0 10f
cd1 d1 0 10f
cd0 d0 0 10f

.ic v(xdut.c1)=0 v(xdut.c2)=0 v(xdut.c3)=0 v(xdut.f1)=0 v(xdut.f2)=0 v(xdut.f3)=0

* Simulation speed (design review DR11): reltol 1e-3 and the KLU solver here, against the configuration's 1e-4,
* take a conversion about three times faster; VH held at sampling moved by under 1 mV (0.04 LSB), the same for
* every code, in the comparison recorded in doc/design-notes.md.
.options reltol=1e-3 klu
.tran 10p {24/fclk} 0 100p
.control
save v(d3) v(d2) v(d1) v(d0) v(xdut.vh) v(xdut.trk) v(xdut.ckbf)
run
let vh = v(xdut.vh)
let trk = v(xdut.trk)
let ckbf = v(xdut.ckbf)
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(d3) v(d2) v(d1) v(d0) vh trk ckbf
.endc
.end
