escflash model characterisation: a fine comparator's decision delay against its overdrive
* The site of transition 10 from model_offsets.sp (its own ladder, mux 2 on segment 2, a third of C_H), clocked on
* the measured phases. The held input moves about the measured trip point vtrip by +-od for each overdrive in
* turn, from 30 mV down to 0.3 mV, so every decision flips OUT. Period 0 settles the latch low.
* Delay: CKBF's mid-fall to OUT's mid-crossing; the rising and falling decisions at each overdrive are averaged.
.param tp = {1/fclk}
.param te = 50p
.param wch = {30u/sqrt(3)}
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vrh rh 0 {vrefh}
vrl rl 0 {vrefl}
vtrk trk 0 pulse({vdd} 0 {tp/2 + t_trk - te/2} {te} {te} {tp/2 - t_trk + 0.2n - te} {tp})
vckbf ckbf 0 pulse({vdd} 0 {tp/2 + t_ckbf - te/2} {te} {te} {tp/2 + ckbf_rise - t_ckbf - te} {tp})

.subckt model_site SRC VIN INN CKB TRK OUT VDD VSS
rin SRC VIN {rs_in}
ssample VIN vh TRK VSS sample
xch vh VSS cap_cmim w={wch} l={wch}
xbias vbp VDD VSS escflash_bias
xdut vh INN CKB vbp OUT outb VDD VSS escflash_comp
cout OUT VSS 5f
coutb outb VSS 5f
.ends model_site
.model sample sw vt={vdd/2} vh=0 ron=100 roff=1e12

vsrc src 0 pwl(0 {vtrip - 0.05}
+ {1*tp} {vtrip - 0.05} {1*tp + te} {vtrip + 0.03} {2*tp} {vtrip + 0.03} {2*tp + te} {vtrip - 0.03}
+ {3*tp} {vtrip - 0.03} {3*tp + te} {vtrip + 0.01} {4*tp} {vtrip + 0.01} {4*tp + te} {vtrip - 0.01}
+ {5*tp} {vtrip - 0.01} {5*tp + te} {vtrip + 0.003} {6*tp} {vtrip + 0.003} {6*tp + te} {vtrip - 0.003}
+ {7*tp} {vtrip - 0.003} {7*tp + te} {vtrip + 0.001} {8*tp} {vtrip + 0.001} {8*tp + te} {vtrip - 0.001}
+ {9*tp} {vtrip - 0.001} {9*tp + te} {vtrip + 0.0003} {10*tp} {vtrip + 0.0003} {10*tp + te} {vtrip - 0.0003})
rrh rh refh {rs_ref}
rrl rl refl {rs_ref}
xlad refh refl a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 0 escflash_ladder
xm a2 a6 a10 a14 lo lo hi lo hi hi lo hi vin lo hi y vdd 0 escflash_mux4
xs src vin y ckbf trk out vdd 0 model_site

.tran 2p {11*tp + 0.1n} 0 5p
.control
save v(out) v(ckbf)
run
set wr_singlescale
set wr_vecnames
wrdata model_delay.txt v(out) v(ckbf)
.endc
.end
