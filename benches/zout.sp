ZC-CDTA output resistance of Z, XP and XN and DC current out of Z, inputs open

VDD vdd 0 {vdd}
IREF vdd iref 0.5u
IB vdd ib 0.5u
VCM vcm 0 {vdd/2}

* each output held with 1 V AC on it in turn, so 1 / |i| reads Rout in ohm
VZ z vcm dc 0 ac 0
VZC zc vcm 0
* XP and XN sit at the DC level of the open N input, as in the gm bench, because their sources
* work on what is left of VDD above it. The controlled source does not load N.
EX xbias 0 n 0 1
VXP xp xbias dc 0 ac 0
VXN xn xbias dc 0 ac 0

XDUT vdd 0 p n z zc xp xn iref ib vcm zc_cdta

.control
* A DC point that ngspice reaches only through its transient fallback need not be a DC solution,
* so we switch the fallback off and let such a run fail.
optran 1 1 1 0 0 0

op
let iz_na = 1e9 * i(vz)
set offset = "$&iz_na"

* XP and XN are each printed under rout_x_mohm, so both are judged
foreach output z xp xn
  alter @v{$output}[acmag] = 1
  destroy all
  ac dec 10 100 10k
  let current = abs(i(v{$output}))
  meas ac current_1k find current at=1k
  let rout_mohm = 1 / current_1k / 1e6
  set rout_{$output} = "$&rout_mohm"
  alter @v{$output}[acmag] = 0
end

echo "rout_z_mohm = $rout_z"
echo "rout_x_mohm = $rout_xp"
echo "rout_x_mohm = $rout_xn"
echo "iz_dc_na = $offset"
.endc

.end
