escflash model characterisation: a fine comparator's input-referred noise from .noise
* The site of transition 10 (its own ladder, mux 2 on segment 2, a third of C_H) at its operating point with the
* switch closed and the comparator in reset (CKB high, tail on). The output is the input pair's differential
* drain voltage, read by the latch when it evaluates. The input-referred noise, integrated from fclk/1024 to
* fnoise = 1/(2 t_d), t_d the decision time at 1 mV (meas/characterise.py), holds the pair's, the ladder's and
* the mux's noise. ngspice's devices are silent in transient, so this is an estimate, drawn by the model as a
* Gaussian.
* KLU is off: it breaks .noise.
.param wch = {30u/sqrt(3)}
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vrh rh 0 {vrefh}
vrl rl 0 {vrefl}
rrh rh refh {rs_ref}
rrl rl refl {rs_ref}
xlad refh refl a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 0 escflash_ladder
xm a2 a6 a10 a14 lo lo hi lo hi hi lo hi vin lo hi y vdd 0 escflash_mux4
vsrc src 0 dc {vtrip} ac 1
rin src vin {rs_in}
rsample vin vh 100
xch vh 0 cap_cmim w={wch} l={wch}
xbias vbp vdd 0 escflash_bias
xdut vh y hi vbp out outb vdd 0 escflash_comp
cout out 0 5f
coutb outb 0 5f
.noise v(xdut.d1, xdut.d2) vsrc dec 20 {fclk/1024} {fnoise}
.control
run
setplot noise2
print inoise_total onoise_total
.endc
.end
