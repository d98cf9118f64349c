escflash short sine on transistors against the model (design review DR9)
* 64 conversions of a coherent -0.5 dBFS sine at 31/64 fclk (96.9 MHz at 200 MS/s) after 8 lead-in conversions. Conversion n samples at CLK's
* fall T/2 + n T; the sine's zero phase lies at conversion 8's sampling edge, as in model/escflash_tb.sv. The
* codes are read at (n + 1.5) T by meas/model.py, which runs the model on the same input.
.include ../netlist/escflash.spice

vdd vdd 0 {vdd}
vrefh_src refh_src 0 {vrefh}
rrefh refh_src vrefh {rs_ref}
vrefl_src refl_src 0 {vrefl}
rrefl refl_src vrefl {rs_ref}
vclk_src clk_src 0 pulse({vdd} 0 {0.5/fclk - 25p} 50p 50p {0.5/fclk - 50p} {1/fclk})
rclk clk_src clk {rs_clk}
.param famp = {0.2 * pwr(10, -0.5/20)}
.param fsig = {31 * fclk / 64}
vsrc vsrc 0 sin({(vrefh + vrefl)/2} {famp} {fsig} 0 0 {-360 * fsig * 8.5 / fclk})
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

* the ramp bench's speed settings (reltol 1e-3, KLU)
.options reltol=1e-3 klu
.tran 10p {73.5/fclk} 0 100p
.control
save v(d3) v(d2) v(d1) v(d0)
run
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(d3) v(d2) v(d1) v(d0)
.endc
.end
