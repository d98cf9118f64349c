escflash_th settling, pedestal and droop (DR6)
* TRK high = track, 1/fclk period, 50 % duty, 50 ps edges, ideal sources; TRKB its complement.
* Input from a pulse source through rs_in, stepping at the start of track phases:
*   period 0..1  0.05 V (lead-in; pedestal at 0.05 V in period 1's hold)
*   period 2     0.05 -> 0.45 V at its start (settling), period 3 held at 0.45 V (pedestal, droop)
*   period 4     0.45 -> 0.05 V at its start (settling)
.include ../netlist/escflash_th.spice
.param tper={1/fclk} tedge=50p lsb={(vrefh-vrefl)/16}
.param vlo={vrefl} vhi={vrefh}
VDD vdd 0 {vdd}
VSS vss 0 0
VTRK trk 0 PULSE(0 {vdd} 0 {tedge} {tedge} {tper/2-tedge} {tper})
VTRKB trkb 0 PULSE({vdd} 0 0 {tedge} {tedge} {tper/2-tedge} {tper})
VSRC src 0 PWL(0 {vlo} {2*tper} {vlo} {2*tper+20p} {vhi} {4*tper} {vhi} {4*tper+20p} {vlo})
RIN src vin {rs_in}
XTH vin vh trk trkb vdd vss escflash_th
.save v(vh) v(vin)
.tran 2p {5*tper}
* settling: 1.5 ns after each step
.meas tran vh_up FIND v(vh) AT={2*tper+1.5n}
.meas tran vh_dn FIND v(vh) AT={4*tper+1.5n}
* pedestal: held VH (hold-phase middle) minus the source's value
.meas tran vh_h05 FIND v(vh) AT={1.75*tper}
.meas tran vh_h45 FIND v(vh) AT={3.75*tper}
* droop: VH from the end of TRK's fall to the start of TRK's rise, at 0.45 V
.meas tran vh_d0 FIND v(vh) AT={2.5*tper+tedge+50p}
.meas tran vh_d1 FIND v(vh) AT={4*tper-1p}
.meas tran settle_up_lsb param='abs(vh_up-vhi)/lsb'
.meas tran settle_dn_lsb param='abs(vh_dn-vlo)/lsb'
.meas tran settle_err_lsb param='max(settle_up_lsb,settle_dn_lsb)'
.meas tran pedestal_mv_005 param='(vh_h05-vlo)*1e3'
.meas tran pedestal_mv_045 param='(vh_h45-vhi)*1e3'
.meas tran pedestal_var_lsb param='abs(vh_h45-vhi-vh_h05+vlo)/lsb'
.meas tran droop_lsb param='abs(vh_d1-vh_d0)/lsb'
.end
