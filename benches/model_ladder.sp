escflash model characterisation: ladder taps and segment values at the operating point
* escflash_ladder from the reference sources through rs_ref. The mux and comparator inputs draw no DC current,
* so the unloaded ladder gives the converter's static taps.
vrh rh 0 {vrefh}
rrh rh refh {rs_ref}
vrl rl 0 {vrefl}
rrl rl refl {rs_ref}
xlad refh refl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 escflash_ladder
.control
op
print v(refl) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(refh) i(vrh)
.endc
.end
