* escflash power by block: the power bench with each block group on its own supply source
.include ../netlist/escflash.spice

* The macro as netlist/escflash.spice builds it, same instances and nets, with one VDD pin a group.
* A change of connection in escflash.spice must be copied here: total_mw is compared with the power bench's.
.subckt escflash_split VDDCORE VDDBIAS VDDCLK VDDTH VDDDEC VDDENC VSS VREFH VREFL VIN CLK TEST SEG1 SEG0
+ D3 D2 D1 D0
xclk  CLK TRK TRKB CKBC FRZ SEL CKBF CKR VDDCLK VSS escflash_clkgen
xth   VIN VH TRK TRKB VDDTH VSS escflash_th
xlad  VREFH VREFL T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSS escflash_ladder
xbias VBP VDDBIAS VSS escflash_bias
xcore VH T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ S0 S1 S2 S3 S0B S1B S2B S3B VIN TRK TRKB CKBC CKBF VBP
+ C1 C2 C3 F1 F2 F3 VDDCORE VSS escflash_core
xdec  C1 C2 C3 TEST SEG1 SEG0 CKR FRZ SEL Q1 Q0 S0 S1 S2 S3 S0B S1B S2B S3B VDDDEC VSS escflash_decode
xenc  Q1 Q0 F1 F2 F3 CKR D3 D2 D1 D0 VDDENC VSS escflash_enc
.ends escflash_split

* SUPPLIES
vcore vddcore 0 {vdd}
vbias vddbias 0 {vdd}
vclkgen vddclk 0 {vdd}
vth vddth 0 {vdd}
vdec vdddec 0 {vdd}
venc vddenc 0 {vdd}
vrefh_src refh_src 0 {vrefh}
rrefh refh_src vrefh {rs_ref}
vrefl_src refl_src 0 {vrefl}
rrefl refl_src vrefl {rs_ref}

* CLOCK AND INPUT
vclk_src clk_src 0 pulse({vdd} 0 {0.5/fclk - 25p} 50p 50p {0.5/fclk - 50p} {1/fclk})
rclk clk_src clk {rs_clk}
vsrc vsrc 0 sin({(vrefh + vrefl)/2} {(vrefh - vrefl)/2 * pow(10, -0.5/20)} {497/1024 * fclk})
rin vsrc vin {rs_in}
vtest test 0 0
vseg1 seg1 0 0
vseg0 seg0 0 0

xdut vddcore vddbias vddclk vddth vdddec vddenc 0 vrefh vrefl vin clk test seg1 seg0 d3 d2 d1 d0 escflash_split
cd3 d3 0 10f
cd2 d2 0 10f
cd1 d1 0 10f
cd0 d0 0 10f

* POWER INTO THE MACRO
bpcore pcore 0 v=-v(vddcore)*i(vcore)
bpbias pbias 0 v=-v(vddbias)*i(vbias)
bpclk pclk 0 v=-v(vddclk)*i(vclkgen)
bpth pth 0 v=-v(vddth)*i(vth)
bpdec pdec 0 v=-v(vdddec)*i(vdec)
bpenc penc 0 v=-v(vddenc)*i(venc)
bprh prh 0 v=-v(refh_src)*i(vrefh_src)
bprl prl 0 v=-v(refl_src)*i(vrefl_src)

* The input and clock pins' power is printed for the driver's sake and is not part of total_mw.
bpin pin 0 v=v(vin)*(v(vsrc)-v(vin))/{rs_in}
bpck pck 0 v=v(clk)*(v(clk_src)-v(clk))/{rs_clk}

.ic v(xdut.c1)=0 v(xdut.c2)=0 v(xdut.c3)=0 v(xdut.f1)=0 v(xdut.f2)=0 v(xdut.f3)=0

* reltol 1e-3 and KLU as in the power bench (design review DR11), so that the totals compare
.options reltol=1e-3 klu
.tran 10p {72/fclk} 0 100p
.meas tran p_core avg v(pcore) from={8/fclk} to={72/fclk}
.meas tran p_bias avg v(pbias) from={8/fclk} to={72/fclk}
.meas tran p_clk avg v(pclk) from={8/fclk} to={72/fclk}
.meas tran p_th avg v(pth) from={8/fclk} to={72/fclk}
.meas tran p_dec avg v(pdec) from={8/fclk} to={72/fclk}
.meas tran p_enc avg v(penc) from={8/fclk} to={72/fclk}
.meas tran p_vrefh avg v(prh) from={8/fclk} to={72/fclk}
.meas tran p_vrefl avg v(prl) from={8/fclk} to={72/fclk}
.meas tran p_in avg v(pin) from={8/fclk} to={72/fclk}
.meas tran p_ck avg v(pck) from={8/fclk} to={72/fclk}
.meas tran core_mw param='p_core * 1000'
.meas tran bias_mw param='p_bias * 1000'
.meas tran clkgen_mw param='p_clk * 1000'
.meas tran th_mw param='p_th * 1000'
.meas tran decode_mw param='p_dec * 1000'
.meas tran enc_mw param='p_enc * 1000'
.meas tran ladder_mw param='(p_vrefh + p_vrefl) * 1000'
.meas tran total_mw param='(p_core + p_bias + p_clk + p_th + p_dec + p_enc + p_vrefh + p_vrefl) * 1000'
.meas tran vin_pin_mw param='p_in * 1000'
.meas tran clk_pin_mw param='p_ck * 1000'
.end
