* ----------------------------------------------------------------------------
* olats_bias.spice    beta-multiplier bias generator with start-up
* ----------------------------------------------------------------------------
* Wire loads are estimated as 1 fF plus 0.5 fF per device terminal on the net.
* Short NMOS and long PMOS are used wherever a device must leak little at
* 85 C, because long NMOS devices have the lower threshold in this process.

.subckt olats_bias vdd vss pd_n ibp vbp vbpo

* ----------------------------------------------------------------------------
* Power-down inverter
* ----------------------------------------------------------------------------
* Both sides are stacked so that two devices are off in either state.

XMIP1 pdbp pd_n vdd  vdd sg13_lv_pmos w=0.3u l=0.5u   $ static logic, low leakage
XMIP2 pdb  pd_n pdbp vdd sg13_lv_pmos w=0.3u l=0.5u
XMIN2 pdb  pd_n pdbn vss sg13_lv_nmos w=0.3u l=0.13u
XMIN1 pdbn pd_n vss  vss sg13_lv_nmos w=0.3u l=0.13u

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------
* The diode branch carries four units and the other branch two. Four units in
* the diode double its transconductance against two, which halves the time
* constant of vbp under the gate load of the whole macro.

* pmos mirror
XMP1  vbp  vbp  vdd  vdd sg13_lv_pmos w=2u l=4u   $ unit device, matches every consumer
XMP2  vbp  vbp  vdd  vdd sg13_lv_pmos w=2u l=4u
XMP3  vbp  vbp  vdd  vdd sg13_lv_pmos w=2u l=4u
XMP4  vbp  vbp  vdd  vdd sg13_lv_pmos w=2u l=4u
XMP5  ibp  vbp  vdd  vdd sg13_lv_pmos w=2u l=4u
XMP6  ibp  vbp  vdd  vdd sg13_lv_pmos w=2u l=4u

* nmos diode
XMN1  ibp  ibp  vss  vss sg13_lv_nmos w=1u l=4u   $ unit device, matches every consumer
XMN2  ibp  ibp  vss  vss sg13_lv_nmos w=1u l=4u

* wide device and degeneration
XMN3  vbp  ibp  res  vss sg13_lv_nmos w=16u l=4u ng=8   $ a quarter of the diode's current density
XR1   res  resf vss      rppd w=0.5u l=27.5u            $ sets the unit current

* The footer opens the degeneration path in power-down, so that the wide
* device and the footer are two off devices in series below the clamped vbp.
XMF   resf pd_n vss  vss sg13_lv_nmos w=4u l=0.13u      $ small against XR1 when on

* ----------------------------------------------------------------------------
* Opamp bias leg
* ----------------------------------------------------------------------------
* The opamp sources sit on vbpo, a diode of their own mirrored from ibp.
* Their drains step by 0.3 to 0.5 V at every phase edge, and on vbp that kick
* left the emitter nodes 23 to 51 uV off at the phase end. vbp now carries
* only the unit sources of the front end.

XMO1  vbpo vbpo vdd  vdd sg13_lv_pmos w=2u l=4u   $ unit device, matches the opamp sources
XMO2  vbpo vbpo vdd  vdd sg13_lv_pmos w=2u l=4u
XMO3  vbpo vbpo vdd  vdd sg13_lv_pmos w=2u l=4u
XMO4  vbpo vbpo vdd  vdd sg13_lv_pmos w=2u l=4u
XMM1  vbpo ibp  resm vss sg13_lv_nmos w=1u l=4u   $ unit device, four units as the vbp diode
XMM2  vbpo ibp  resm vss sg13_lv_nmos w=1u l=4u
XMM3  vbpo ibp  resm vss sg13_lv_nmos w=1u l=4u
XMM4  vbpo ibp  resm vss sg13_lv_nmos w=1u l=4u
XMMF  resm pd_n vss  vss sg13_lv_nmos w=16u l=0.13u  $ second off device in power-down, 2 mV at 8 uA

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* The detector pull-up conducts only while vbp - ibp exceeds a PMOS threshold,
* which happens near the zero-current state and never in operation, so the
* start-up draws no current once the core runs. It is held off in power-down.

XMS1  st1  pdb  vbp  vdd sg13_lv_pmos w=0.5u  l=0.5u   $ power-down gate, stacked
XMS2  st2  pdb  st1  vdd sg13_lv_pmos w=0.5u  l=0.5u
XMS3  kick ibp  st2  vdd sg13_lv_pmos w=0.5u  l=0.5u   $ detector pull-up
XMS4  kick ibp  vss  vss sg13_lv_nmos w=0.15u l=1u     $ weak, keeps the kick on longer
XMS5  vbp  kick res  vss sg13_lv_nmos w=1u    l=0.13u  $ pulls vbp down into the core

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------

XMD1  vbp  pd_n vdd  vdd sg13_lv_pmos w=0.5u  l=0.5u   $ long, low leakage into vbp
XMD4  vbpo pd_n vdd  vdd sg13_lv_pmos w=0.5u  l=0.5u
XMD2  ibp  pdb  vss  vss sg13_lv_nmos w=0.5u  l=0.13u
XMD3  kick pdb  vss  vss sg13_lv_nmos w=0.15u l=0.13u

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------

XW1   vdd  vss cparasitic c=11f
XW2   pd_n vss cparasitic c=4f
XW3   pdb  vss cparasitic c=4f
XW4   pdbp vss cparasitic c=2f
XW5   pdbn vss cparasitic c=2f
XW6   vbp  vss cparasitic c=9f
XW7   ibp  vss cparasitic c=7f
XW8   res  vss cparasitic c=2.5f
XW9   resf vss cparasitic c=2f
XW10  st1  vss cparasitic c=2f
XW11  st2  vss cparasitic c=2f
XW12  kick vss cparasitic c=3f
XW13  vbpo vss cparasitic c=8f
XW14  resm vss cparasitic c=3f

.ends olats_bias
