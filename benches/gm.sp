ZC-CDTA transconductance from Z to XP and XN at the top and bottom of the IB range

VDD vdd 0 {vdd}
IREF vdd iref 0.5u
IB vdd ib 0.5u
VCM vcm 0 {vdd/2}

* Z driven against VCM with 1 V AC, so the AC current out of XP reads gm in siemens. The
* transient ramps Z from 0.2 V below VCM to 0.2 V above it at 1 mV/us, slow beside every node.
VZ z vcm dc 0 ac 1 pwl(0 -0.2 400u 0.2)
VZC zc vcm 0

* XP and XN are held at the DC level of the open N input, as when they feed an N input. The
* controlled source copies that level without loading N.
EX xbias 0 n 0 1
VXP xp xbias 0
VXN xn xbias 0

XDUT vdd 0 p n z zc xp xn iref ib vcm zc_cdta

.control
* A DC point that ngspice reaches only through its transient fallback need not be a DC solution,
* so we switch the fallback off and let such a run fail.
optran 1 1 1 0 0 0

* XP and XN read as the current out of the pin, so XP = +gm (VZ - VCM) and XN = -gm (VZ - VCM).
* The lag is that of XP and of -XN behind VZ at 100 kHz, in degrees.
foreach bias 0.5u 0.35u 0.0625u
  alter ib dc = $bias
  destroy all
  ac dec 10 100 200k
  let gm_xp = real(i(vxp))
  let gm_xn = -real(i(vxn))
  let lag_xp = -180 / pi * ph(i(vxp))
  let lag_xn = -180 / pi * ph(-i(vxn))
  meas ac gm_xp_1k find gm_xp at=1k
  meas ac gm_xn_1k find gm_xn at=1k
  meas ac lag_xp_100k find lag_xp at=100k
  meas ac lag_xn_100k find lag_xn at=100k
  set gm_xp_{$bias} = "$&gm_xp_1k"
  set gm_xn_{$bias} = "$&gm_xn_1k"
  set lag_xp_{$bias} = "$&lag_xp_100k"
  set lag_xn_{$bias} = "$&lag_xn_100k"
end

* offset, output span and linear range at the top of the range
alter ib dc = 0.5u
destroy all
op
let ixp_dc_na = 1e9 * i(vxp)
let ixn_dc_na = 1e9 * i(vxn)
set ixp_dc = "$&ixp_dc_na"
set ixn_dc = "$&ixn_dc_na"

* The linear range is the least input, either side of VCM, at which the slope of XP has
* fallen 10 % below its slope at VCM, where the ramp is at 200 us. A DC sweep reads the same
* figures but takes minutes, because every point of it falls back to gmin stepping.
* The lesser of a and b is (a + b - |a - b|) / 2.
destroy all
tran 1u 400u
let slope = deriv(i(vxp)) / 1000
meas tran slope_zero find slope at=200u
let relative = slope / slope_zero
meas tran low_s when relative=0.9 rise=1
meas tran high_s when relative=0.9 fall=1
let low_v = 0.2 - low_s * 1000
let high_v = high_s * 1000 - 0.2
let linear_mv = 1000 * (low_v + high_v - abs(low_v - high_v)) / 2
let xp_top = i(vxp)[length(i(vxp)) - 1]
let xp_bottom = i(vxp)[0]
let xn_top = i(vxn)[length(i(vxn)) - 1]
let xn_bottom = i(vxn)[0]
let xp_span_ua = 1e6 * (xp_top - xp_bottom - abs(xp_top + xp_bottom)) / 2
let xn_span_ua = 1e6 * (xn_bottom - xn_top - abs(xn_bottom + xn_top)) / 2

* A sign that is wrong at either end of the range makes the ratio negative, so a swapped
* output fails the tuning row.
let gm_xp_top = $gm_xp_0.5u
let gm_xn_top = $gm_xn_0.5u
let gm_xp_bottom = $gm_xp_0.0625u
let gm_xn_bottom = $gm_xn_0.0625u
let right_xp = (gm_xp_top gt 0) * (gm_xp_bottom gt 0)
let right_xn = (gm_xn_top gt 0) * (gm_xn_bottom gt 0)
let ratio_xp = abs(gm_xp_top / gm_xp_bottom) * (2 * right_xp - 1)
let ratio_xn = abs(gm_xn_top / gm_xn_bottom) * (2 * right_xn - 1)
let tuning = (ratio_xp + ratio_xn - abs(ratio_xp - ratio_xn)) / 2
let gm_xp_us = 1e6 * gm_xp_top
let gm_xn_us = 1e6 * gm_xn_top
let gm_xp_mid_us = 1e6 * $gm_xp_0.35u
let gm_xn_mid_us = 1e6 * $gm_xn_0.35u
let gm_xp_low_us = 1e6 * gm_xp_bottom
let gm_xn_low_us = 1e6 * gm_xn_bottom
let phase_xp_deg = $lag_xp_0.35u
let phase_xn_deg = $lag_xn_0.35u

echo "gm_xp_us = $&gm_xp_us"
echo "gm_xn_us = $&gm_xn_us"
echo "gm_xp_mid_us = $&gm_xp_mid_us"
echo "gm_xn_mid_us = $&gm_xn_mid_us"
echo "gm_xp_low_us = $&gm_xp_low_us"
echo "gm_xn_low_us = $&gm_xn_low_us"
echo "tuning_ratio = $&tuning"
echo "phase_xp_deg = $&phase_xp_deg"
echo "phase_xn_deg = $&phase_xn_deg"
echo "ixp_dc_na = $ixp_dc"
echo "ixn_dc_na = $ixn_dc"
echo "linear_mv = $&linear_mv"
echo "xp_span_ua = $&xp_span_ua"
echo "xn_span_ua = $&xn_span_ua"
.endc

.end
