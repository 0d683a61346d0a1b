OLATS noise of single kit devices: rppd, MOS and npn13G2
* ----------------------------------------------------------------------------
* noise_devices.sp    Noise of one rppd, two MOS diodes and an npn13G2 diode
* ----------------------------------------------------------------------------
* A template: olats.noise_bench fills in the header. Each device is fed by a
* current source that is the input of its own .noise run, so inoise is the
* device's current noise. The sizes are those of the bias resistor, the
* unit mirror devices and the front-end diode.

.include "@HEADER@"

VDD   vdd 0 {vdd}

* rppd with no DC current, so thermal noise alone
IR    0   nr  dc 0 ac 1
XR    nr  0   0   rppd w=0.5u l=27.5u

* NMOS diode at one unit
IMN   vdd nn  dc 2u ac 1
XMN   nn  nn  0   0   sg13_lv_nmos w=1u l=4u

* PMOS diode at one unit
IMP   np  0   dc 2u ac 1
XMP   np  np  vdd vdd sg13_lv_pmos w=2u l=4u

* npn13G2 diode at eight units
IQ    vdd nq  dc 16u ac 1
XQ    nq  nq  0   0   npn13G2 Nx=4

.control
set wr_singlescale
set wr_vecnames
noise v(nr) ir dec 10 1 1g
setplot noise1
wrdata device_rppd.dat onoise_spectrum inoise_spectrum
destroy all
noise v(nn) imn dec 10 1 1g
setplot noise1
wrdata device_nmos.dat onoise_spectrum inoise_spectrum
destroy all
noise v(np) imp dec 10 1 1g
setplot noise1
wrdata device_pmos.dat onoise_spectrum inoise_spectrum
destroy all
noise v(nq) iq dec 10 1 1g
setplot noise1
wrdata device_npn.dat onoise_spectrum inoise_spectrum
destroy all
.endc

.end
