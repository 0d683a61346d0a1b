OLATS cap_cmim area and perimeter capacitance at the corner
* ----------------------------------------------------------------------------
* model_cap.sp    Two cap_cmim squares measured at the corner
* ----------------------------------------------------------------------------
* A template: olats.model_runs fills in the header and the sides. Each square
* is driven by an ac source at 1 MHz, where its 55 mohm series resistance
* is negligible, and its capacitance is the current over 2 pi f.

.include "@HEADER@"

VSMALL small 0 dc 0 ac 1
XSMALL small 0 cap_cmim w=@SMALL@u l=@SMALL@u
VLARGE large 0 dc 0 ac 1
XLARGE large 0 cap_cmim w=@LARGE@u l=@LARGE@u

.control
ac lin 1 1meg 1meg
let small = mag(i(vsmall))/(2*pi*1e6)
let large = mag(i(vlarge))/(2*pi*1e6)
echo "cmim_small = $&small"
echo "cmim_large = $&large"
.endc

.end
