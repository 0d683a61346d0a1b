* ----------------------------------------------------------------------------
* olats_ota.spice    Two-stage opamp half for the pseudo-differential integrators
* ----------------------------------------------------------------------------
* olats_ota_core holds the devices, with its inner nets as ports, so that the
* drawn first integrator can use it bare. olats_ota adds the estimated wire
* loads, 1 fF plus 0.5 fF per device terminal on the net.

.subckt olats_ota_core vdd vss sum hold out vbp tail d1 x zc

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------

* tail, 2.5 units
XMT   tail vbp  vdd  vdd sg13_lv_pmos w=5u    l=4u

* Pair in moderate inversion with its n-well on vdd, which raises |Vth| and
* keeps it saturated into the NMOS loads while its gates sit at ground. The
* non-inverting gate is tied to vss because every user references its
* summing node to ground.
XM1   d1   sum  tail vdd sg13_lv_pmos w=8u    l=1u
XM2   x    vss  tail vdd sg13_lv_pmos w=8u    l=1u

* loads, long for the lower threshold
XM3   d1   d1   vss  vss sg13_lv_nmos w=4u    l=2u
XM4   x    d1   vss  vss sg13_lv_nmos w=4u    l=2u

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------

* source, 5 units
XM7   out  vbp  vdd  vdd sg13_lv_pmos w=10u   l=4u
* inverter, same current density as the loads
XM6   out  x    vss  vss sg13_lv_nmos w=16u   l=2u

* ----------------------------------------------------------------------------
* Miller compensation
* ----------------------------------------------------------------------------

XRZ   x    zc   vss  rppd     w=0.5u  l=40u
XCC   zc   out       cap_cmim w=16.3u l=16.3u

* ----------------------------------------------------------------------------
* Hold
* ----------------------------------------------------------------------------
* hold must be at ground whenever the opamp amplifies.
* The level shifter raises it only in the window before reset, where charge
* sharing lifts the output with the loop open. Grounding x and the inner plate
* of the Miller capacitor stops the output stage from draining the lift, and
* leaves no charge on that plate to kick x when the hold ends. x then restarts
* below its bias, which moves the summing node up, never down.
XMHX  x    hold vss  vss sg13_lv_nmos w=1u    l=0.13u
XMHZ  zc   hold vss  vss sg13_lv_nmos w=1u    l=0.13u

.ends olats_ota_core

* ----------------------------------------------------------------------------
* Opamp half with wire loads
* ----------------------------------------------------------------------------

.subckt olats_ota vdd vss sum hold out vbp

XCORE vdd  vss sum  hold out vbp tail d1 x zc olats_ota_core

XW1   tail vss cparasitic c=2.5f
XW2   d1   vss cparasitic c=3f
XW3   x    vss cparasitic c=4f
XW4   out  vss cparasitic c=3f
XW5   zc   vss cparasitic c=2.5f

.ends olats_ota
