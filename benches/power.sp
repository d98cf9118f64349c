* escflash power bench (specification, Definitions, Power): tt, 200 MS/s, converting the SNDR row's sine
* (-0.5 dBFS about mid-range at 497/1024 fclk) for 64 conversions after eight lead-in conversions. Power into
* the macro from VDD, VREFH and VREFL: each source's voltage times its current into the macro, averaged over
* the 64 whole clock periods from 8 T to 72 T. Prints total_mw and each part.
.include ../netlist/escflash.spice

vdd vdd 0 {vdd}
vrefh_src refh_src 0 {vrefh}
rrefh refh_src vrefh {rs_ref}
vrefl_src refl_src 0 {vrefl}
rrefl refl_src vrefl {rs_ref}
vclk_src clk_src 0 pulse({vdd} 0 {0.5/fclk - 25p} 50p 50p {0.5/fclk - 50p} {1/fclk})
rclk clk_src clk {rs_clk}
vsrc vsrc 0 sin({(vrefh + vrefl)/2} {(vrefh - vrefl)/2 * pow(10, -0.5/20)} {497/1024 * fclk})
rin vsrc vin {rs_in}
vtest test 0 0
vseg1 seg1 0 0
vseg0 seg0 0 0

xdut vdd 0 vrefh vrefl vin clk test seg1 seg0 d3 d2 d1 d0 escflash
cd3 d3 0 10f
cd2 d2 0 10f
cd1 d1 0 10f
cd0 d0 0 10f

* instantaneous power delivered by each source into the macro (a source's current flows from + through it)
bpdd pdd 0 v=-v(vdd)*i(vdd)
bprh prh 0 v=-v(refh_src)*i(vrefh_src)
bprl prl 0 v=-v(refl_src)*i(vrefl_src)

.ic v(xdut.c1)=0 v(xdut.c2)=0 v(xdut.c3)=0 v(xdut.f1)=0 v(xdut.f2)=0 v(xdut.f3)=0

* Simulation speed (design review DR11): reltol 1e-3 and the KLU solver here, against the configuration's 1e-4,
* take a conversion about three times faster; VH held at sampling moved by under 1 mV (0.04 LSB), the same for
* every code, in the comparison recorded in doc/design-notes.md.
.options reltol=1e-3 klu
.tran 10p {72/fclk} 0 100p
.meas tran p_vdd avg v(pdd) from={8/fclk} to={72/fclk}
.meas tran p_vrefh avg v(prh) from={8/fclk} to={72/fclk}
.meas tran p_vrefl avg v(prl) from={8/fclk} to={72/fclk}
.meas tran total_mw param='(p_vdd + p_vrefh + p_vrefl) * 1000'
.meas tran vdd_mw param='p_vdd * 1000'
.meas tran ref_mw param='(p_vrefh + p_vrefl) * 1000'
.end
