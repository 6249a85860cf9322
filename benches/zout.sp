ZC-CDTA Z output resistance and DC current out of Z, inputs open

VDD vdd 0 {vdd}
IREF vdd iref 0.5u
IB vdd ib 0.5u
VCM vcm 0 {vdd/2}

* Z held at VCM with 1 V AC on it, so 1 / |i(vz)| reads Rout in ohm
VZ z vcm dc 0 ac 1
VZC zc vcm 0
VX xbias 0 {vdd-0.2}
VXP xp xbias 0
VXN xn xbias 0

XDUT vdd 0 p n z zc xp xn iref ib vcm zc_cdta

.control
* A DC point that ngspice reaches only through its transient fallback need not be a DC solution,
* so we switch the fallback off and let such a run fail.
optran 1 1 1 0 0 0

op
let iz_na = 1e9 * i(vz)
set offset = "$&iz_na"

ac dec 10 100 10k
let iz_mag = abs(i(vz))
meas ac iz_1k find iz_mag at=1k
let rout_mohm = 1 / iz_1k / 1e6

echo "rout_z_mohm = $&rout_mohm"
echo "iz_dc_na = $offset"
.endc

.end
