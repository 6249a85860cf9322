ZC-CDTA supply current with IREF and IB fed from VDD

VDD vdd 0 {vdd}
IREF vdd iref 0.5u
IB vdd ib 0.5u
VCM vcm 0 {vdd/2}

* outputs held, inputs open
VZ z vcm 0
VZC zc vcm 0
VX xbias 0 {vdd-0.2}
VXP xp xbias 0
VXN xn xbias 0

XDUT vdd 0 p n z zc xp xn iref ib vcm zc_cdta

.control
* A DC point that ngspice reaches only through its transient fallback need not be a DC solution,
* so we switch the fallback off and let such a run fail.
optran 1 1 1 0 0 0

* IB at the top of its range first, then at the bottom
op
let idd_ua = -1e6 * i(vdd)
set top = "$&idd_ua"
alter ib dc = 0.0625u
op
let idd_ua = -1e6 * i(vdd)
echo "idd_ua = $top"
echo "idd_low_ib_ua = $&idd_ua"
.endc

.end
