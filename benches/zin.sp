ZC-CDTA input impedance at P and N over the DC input range

VDD vdd 0 {vdd}
IREF vdd iref 0.5u
IB vdd ib 0.5u
VCM vcm 0 {vdd/2}

* outputs held
VZ z vcm 0
VZC zc vcm 0
VX xbias 0 {vdd-0.2}
VXP xp xbias 0
VXN xn xbias 0

* The AC input is 1 A, so v(p) and v(n) read Zin in ohm. A source at 0 A is the open input.
IINP 0 p dc 0 ac 0
IINN 0 n dc 0 ac 0

XDUT vdd 0 p n z zc xp xn iref ib vcm zc_cdta

.control
* A DC point that ngspice reaches only through its transient fallback need not be a DC solution,
* so we switch the fallback off and let such a run fail.
optran 1 1 1 0 0 0

foreach port p n
  set rin = ( )
  set re_least = ( )
  set phase_largest = ( )
  alter @iin{$port}[acmag] = 1

  * zero DC input first, so that element 0 of each list belongs to it
  foreach idc 0 -0.35u 0.35u
    alter iin{$port} dc = $idc

    * A failed ac leaves the last plot current, so we clear the plots to keep the sweep of
    * the previous pass from being read again.
    destroy all
    ac dec 40 10 10meg

    let zin = v({$port})
    let zmag = abs(zin)
    meas ac rin_ohm find zmag at=1k
    let re_zin = vecmin(real(zin))
    let phase_deg = vecmax(180 / pi * abs(ph(zin)))
    set rin = ( $rin $&rin_ohm )
    set re_least = ( $re_least $&re_zin )
    set phase_largest = ( $phase_largest $&phase_deg )
  end
  alter iin{$port} dc = 0
  alter @iin{$port}[acmag] = 0

  * A lost pass leaves its list short and its figures undefined, so they print empty.
  if $#rin = 3
    compose rin_all values ($rin[1]) ($rin[2]) ($rin[3])
    let rin_kohm = rin_all[0] / 1000
    let range_kohm = vecmax(rin_all) / 1000
  end
  if $#re_least = 3
    compose re_all values ($re_least[1]) ($re_least[2]) ($re_least[3])
    let re_min = vecmin(re_all)
  end
  if $#phase_largest = 3
    compose phase_all values ($phase_largest[1]) ($phase_largest[2]) ($phase_largest[3])
    let phase_max = vecmax(phase_all)
  end
  echo "rin_{$port}_kohm = $&rin_kohm"
  echo "re_{$port}_min_ohm = $&re_min"
  echo "phase_{$port}_max_deg = $&phase_max"
  echo "rin_{$port}_range_kohm = $&range_kohm"
end
.endc

.end
