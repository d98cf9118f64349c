escflash_enc: all 32 input codes registered at CKR's rise, and its power
* CKR from an ideal 0..VDD square wave, period 1/fclk, high first (CKR is the buffered CLK: high = track),
* 50 ps edges, mid-rise at k*T. Q1 Q0 F1 F2 F3 = bits 4..0 of k change to code k in period k, at tchg after the
* period's start (mid-supply), and are registered at CKR's rise at (k+1)*T. D3..D0 are read 1 ns after each rise
* and compared with Q1, Q0, maj(F1,F2,F3), xor(F1,F2,F3). Outputs loaded with 10 fF each (the macro's pins).
* The flip-flops have no reset: each is set by its first CKR rise, before the first read.
* Pass 1, tchg = T/2 + 1.6 ns (F settled 1.6 ns after CLK's fall, as in the converter):
*   enc_errors: wrong codes out of 32; enc_mw: mean power from VDD over the 32 periods.
* Pass 2, tchg = T - 0.3 ns (inputs change 0.3 ns before CKR's rise: the setup budget at slow):
*   enc_errors_setup: wrong codes out of 32.
.include ../netlist/escflash_enc.spice
.param tp = {1/fclk} te = 50p
.param tchg = {tp/2 + 1.6n}
VDD vdd 0 {vdd}
VSS vss 0 0
VCKR ckr 0 PULSE({vdd} 0 {tp/2-te/2} {te} {te} {tp/2-te} {tp})
* bit b of k: PULSE with period 2^(b+1) T, high for 2^b T, first rise in period 2^b
VQ1 q1 0 PULSE(0 {vdd} {16*tp+tchg-te/2} {te} {te} {16*tp-te} {32*tp})
VQ0 q0 0 PULSE(0 {vdd} {8*tp+tchg-te/2} {te} {te} {8*tp-te} {16*tp})
VF1 f1 0 PULSE(0 {vdd} {4*tp+tchg-te/2} {te} {te} {4*tp-te} {8*tp})
VF2 f2 0 PULSE(0 {vdd} {2*tp+tchg-te/2} {te} {te} {2*tp-te} {4*tp})
VF3 f3 0 PULSE(0 {vdd} {1*tp+tchg-te/2} {te} {te} {1*tp-te} {2*tp})
XDUT q1 q0 f1 f2 f3 ckr d3 d2 d1 d0 vdd vss escflash_enc
CD3 d3 0 10f
CD2 d2 0 10f
CD1 d1 0 10f
CD0 d0 0 10f
.save v(ckr) v(d3) v(d2) v(d1) v(d0) i(vdd)
.tran 2p {33*tp+1.5n} 0 10p
.csparam vddv = {vdd}
.csparam tper = {1/fclk}
.control
let h = vddv/2
let tset = tper - 0.3n
foreach pass 1 2
  if $pass = 2
    alterparam tchg = $&tset
    reset
  end
  run
  let nerr = 0
  let k = 0
  while k < 32
    let tr = (k+1)*tper + 1n
    let b4 = floor(k/16)
    let b3 = floor(k/8) - 2*floor(k/16)
    let b2 = floor(k/4) - 2*floor(k/8)
    let b1 = floor(k/2) - 2*floor(k/4)
    let b0 = k - 2*floor(k/2)
    let s = b2 + b1 + b0
    let emaj = floor(s/2)
    let exor = s - 2*floor(s/2)
    meas tran v3 find v(d3) at=$&tr
    meas tran v2 find v(d2) at=$&tr
    meas tran v1 find v(d1) at=$&tr
    meas tran v0 find v(d0) at=$&tr
    let g3 = v3 gt h
    let g2 = v2 gt h
    let g1 = v1 gt h
    let g0 = v0 gt h
    let bad = abs(g3 - b4) + abs(g2 - b3) + abs(g1 - emaj) + abs(g0 - exor)
    if bad > 0
      let nerr = nerr + 1
    end
    let k = k + 1
  end
  if $pass = 1
    let enc_errors = nerr
    let t1 = tper
    let t33 = 33*tper
    meas tran iavg avg i(vdd) from=$&t1 to=$&t33
    let enc_mw = -1e3*iavg*vddv
    echo "enc_errors = $&enc_errors"
    echo "enc_mw = $&enc_mw"
  else
    let enc_errors_setup = nerr
    echo "enc_errors_setup = $&enc_errors_setup"
  end
end
.endc
.end
