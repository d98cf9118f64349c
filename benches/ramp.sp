* escflash ramp bench: 256 conversions of a slow ramp, 16 a code, after 8 lead-in conversions
* (specification, Definitions, Ramp). Conversion n samples at CLK's fall T/2 + n T; its code is read at
* (n + 1.5) T by meas/post.py, which prints code_errors, missing_codes, dnl_lsb and inl_lsb.
.include ../netlist/escflash.spice

* supplies and references, each reference from an ideal source through rs_ref
vdd vdd 0 {vdd}
vrefh_src refh_src 0 {vrefh}
rrefh refh_src vrefh {rs_ref}
vrefl_src refl_src 0 {vrefl}
rrefl refl_src vrefl {rs_ref}
* clock: starts high (track), 50 ps edges, 50 % duty, falls at T/2 + n T, through rs_clk
vclk_src clk_src 0 pulse({vdd} 0 {0.5/fclk - 25p} 50p 50p {0.5/fclk - 50p} {1/fclk})
rclk clk_src clk {rs_clk}
* input: conversion n samples vrefl + (n - 8 + 0.5) LSB/16, a linear ramp through rs_in
vsrc vsrc 0 pwl(0 {vrefl - 8 * (vrefh - vrefl) / 256} {266/fclk} {vrefl + 258 * (vrefh - vrefl) / 256})
rin vsrc vin {rs_in}
* normal mode
vtest test 0 0
vseg1 seg1 0 0
vseg0 seg0 0 0

xdut vdd 0 vrefh vrefl vin clk test seg1 seg0 d3 d2 d1 d0 escflash
* the pins' load, as a microcontroller's input
cd3 d3 0 10f
cd2 d2 0 10f
cd1 d1 0 10f
cd0 d0 0 10f

* defined latch states at the start: every comparator's SR latch low
.ic v(xdut.c1)=0 v(xdut.c2)=0 v(xdut.c3)=0 v(xdut.f1)=0 v(xdut.f2)=0 v(xdut.f3)=0

* Simulation speed (design review DR11): reltol 1e-3 and the KLU solver here, against the configuration's 1e-4,
* take a conversion about three times faster; VH held at sampling moved by under 1 mV (0.04 LSB), the same for
* every code, in the comparison recorded in doc/design-notes.md.
.options reltol=1e-3 klu
.tran 10p {265/fclk} 0 100p
.control
save v(d3) v(d2) v(d1) v(d0)
run
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(d3) v(d2) v(d1) v(d0)
.endc
.end
