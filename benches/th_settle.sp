escflash_th settling, pedestal and droop, fed and loaded as in the converter (DR6)
* The clock pin through rs_clk into escflash_clkgen, whose TRK and TRKB drive escflash_th and the precharge gates
* of three escflash_mux4 (the converter's load on them). VH carries the input gates of the six comparators
* (escflash_comp with escflash_bias, held in reset: CKB high, tails on, no kick), as in the converter while it
* tracks; the muxes' selects are off (as from CLK's rise to SEL) and each mux output Y, precharged from VIN, is a
* fine comparator's INN; the coarse comparators' INN are taps 4, 8 and 12 of an escflash_ladder fed from the
* references through rs_ref.
* CLK starts high (track) and falls at T/2 + n T. The input comes from a source through rs_in (the VIN pin also
* feeds the three precharge gates), stepping at the start of track phases:
*   periods 0..1  0.05 V (lead-in; pedestal at 0.05 V in period 1's hold)
*   period 2      0.05 -> 0.45 V at its start (settling), period 3 held at 0.45 V (pedestal, droop)
*   period 4      0.45 -> 0.05 V at its start (settling)
* settle_err_lsb: the larger error 1.5 ns after either step; pedestal at each end (held VH in the hold's middle
* minus the source); droop over period 3's hold at 0.45 V, from 200 ps after CLK's fall to CLK's rise.
.include ../netlist/escflash_th.spice
.include ../netlist/escflash_clkgen.spice
.include ../netlist/escflash_mux4.spice
.include ../netlist/escflash_comp.spice
.include ../netlist/escflash_bias.spice
.include ../netlist/escflash_ladder.spice
.param tper={1/fclk} lsb={(vrefh-vrefl)/16}
.param vlo={vrefl} vhi={vrefh}
VDD vdd 0 {vdd}
VSS vss 0 0
* clock pin: starts high (track), 50 ps edges, falls at T/2 + n T, through rs_clk
VCLK clk_src 0 PULSE({vdd} 0 {0.5*tper - 25p} 50p 50p {0.5*tper - 50p} {tper})
RCLK clk_src clk {rs_clk}
XCLK clk trk trkb ckbc frz sel ckbf ckr vdd vss escflash_clkgen
* input source through rs_in
VSRC src 0 PWL(0 {vlo} {2*tper} {vlo} {2*tper+20p} {vhi} {4*tper} {vhi} {4*tper+20p} {vlo})
RIN src vin {rs_in}
XTH vin vh trk trkb vdd vss escflash_th
* references and ladder
VRH refh_src 0 {vrefh}
RRH refh_src refh {rs_ref}
VRL refl_src 0 {vrefl}
RRL refl_src refl {rs_ref}
XLAD refh refl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss escflash_ladder
* three muxes, selects off, precharged from VIN while TRK is high
VSOFF soff 0 0
VSOFFB soffb 0 {vdd}
XM1 t1 t5 t9 t13 soff soff soff soff soffb soffb soffb soffb vin trk trkb y1 vdd vss escflash_mux4
XM2 t2 t6 t10 t14 soff soff soff soff soffb soffb soffb soffb vin trk trkb y2 vdd vss escflash_mux4
XM3 t3 t7 t11 t15 soff soff soff soff soffb soffb soffb soffb vin trk trkb y3 vdd vss escflash_mux4
* six comparators on VH, in reset
VCKB ckbh 0 {vdd}
XBIAS vbp vdd vss escflash_bias
XC1 vh t4 ckbh vbp c1 c1b vdd vss escflash_comp
XC2 vh t8 ckbh vbp c2 c2b vdd vss escflash_comp
XC3 vh t12 ckbh vbp c3 c3b vdd vss escflash_comp
XF1 vh y1 ckbh vbp f1 f1b vdd vss escflash_comp
XF2 vh y2 ckbh vbp f2 f2b vdd vss escflash_comp
XF3 vh y3 ckbh vbp f3 f3b vdd vss escflash_comp
.nodeset v(trk)={vdd} v(trkb)=0 v(ckbc)={vdd} v(frz)={vdd} v(sel)=0 v(ckbf)={vdd} v(ckr)={vdd}
.save v(vh) v(vin) v(src) v(trk)
.tran 2p {5*tper}
* settling: 1.5 ns after each step of the source
.meas tran vh_up FIND v(vh) AT={2*tper+1.5n}
.meas tran vh_dn FIND v(vh) AT={4*tper+1.5n}
* pedestal: held VH (hold-phase middle) minus the source's value
.meas tran vh_h05 FIND v(vh) AT={1.75*tper}
.meas tran vh_h45 FIND v(vh) AT={3.75*tper}
* droop over period 3's hold: from 200 ps after CLK's fall (switch and dummies shut) to CLK's rise
.meas tran vh_d0 FIND v(vh) AT={3.5*tper+200p}
.meas tran vh_d1 FIND v(vh) AT={4*tper}
.meas tran settle_up_lsb param='abs(vh_up-vhi)/lsb'
.meas tran settle_dn_lsb param='abs(vh_dn-vlo)/lsb'
.meas tran settle_err_lsb param='max(settle_up_lsb,settle_dn_lsb)'
.meas tran pedestal_mv_005 param='(vh_h05-vlo)*1e3'
.meas tran pedestal_mv_045 param='(vh_h45-vhi)*1e3'
.meas tran pedestal_var_lsb param='abs(vh_h45-vhi-vh_h05+vlo)/lsb'
.meas tran droop_lsb param='abs(vh_d1-vh_d0)/lsb'
.end
