ZC-CDTA current gain, bandwidth and peaking from P and N to Z with a 1 pF source

VDD vdd 0 {vdd}
IREF vdd iref 0.5u
IB vdd ib 0.5u
VCM vcm 0 {vdd/2}

* outputs held, Iz and Izc read as the current out of the pin
VZ z vcm 0
VZC zc vcm 0
VX xbias 0 {vdd-0.2}
VXP xp xbias 0
VXN xn xbias 0

* The driven input gets 1 A AC beside 1 pF, a small photodiode. The other keeps 0 A and 0 F,
* which leaves it open.
IINP 0 p dc 0 ac 0
CINP p 0 0
IINN 0 n dc 0 ac 0
CINN n 0 0

XDUT vdd 0 p n z zc xp xn iref ib vcm zc_cdta

.control
* A DC point that ngspice reaches only through its transient fallback need not be a DC solution,
* so we switch the fallback off and let such a run fail.
optran 1 1 1 0 0 0

* Iz = Ip - In, so the N gain is -Iz / In
let sense_p = 1
let sense_n = -1

foreach port p n
  set gain = ( )
  set copies = ( )
  set bandwidth = ( )
  set peak = ( )
  alter @iin{$port}[acmag] = 1
  alter cin{$port} = 1p

  * zero DC input first, so that element 0 of each list belongs to it
  foreach idc 0 -0.35u 0.35u
    alter iin{$port} dc = $idc

    * A failed ac leaves the last plot current, so we clear the plots to keep the sweep of
    * the previous pass from being read again.
    destroy all
    ac dec 40 10 100meg

    let ratio = sense_{$port} * i(vz)
    let ratio_real = real(ratio)
    meas ac gain_1k find ratio_real at=1k
    let copy_real = real(i(vzc) / i(vz))
    meas ac copy_1k find copy_real at=1k

    let ratio_db = db(ratio)
    meas ac ratio_1k_db find ratio_db at=1k
    let relative_db = ratio_db - ratio_1k_db
    meas ac bandwidth_hz when relative_db=-3 fall=1
    let bandwidth_mhz = bandwidth_hz / 1e6
    meas ac peak_db max relative_db from=1k to=100meg

    set gain = ( $gain $&gain_1k )
    set copies = ( $copies $&copy_1k )
    set bandwidth = ( $bandwidth $&bandwidth_mhz )
    set peak = ( $peak $&peak_db )
  end
  alter iin{$port} dc = 0
  alter @iin{$port}[acmag] = 0
  alter cin{$port} = 0

  * A lost pass leaves its list short and its figures undefined, so they print empty.
  if $#gain = 3
    compose gain_all values ($gain[1]) ($gain[2]) ($gain[3])
    let gain_zero = gain_all[0]
  end
  if $#copies = 3
    compose copy_all values ($copies[1]) ($copies[2]) ($copies[3])
    let copy_zero = copy_all[0]
  end
  if $#bandwidth = 3
    compose bandwidth_all values ($bandwidth[1]) ($bandwidth[2]) ($bandwidth[3])
    let bandwidth_min = vecmin(bandwidth_all)
  end

  * The 0 in front stands for a gain that never rises above its 1 kHz value. The AC solution
  * can carry noise of some 1e-7 dB, so we round the peak to 0.001 dB to keep a plain low-pass from
  * reading as peaking.
  if $#peak = 3
    compose peak_all values 0 ($peak[1]) ($peak[2]) ($peak[3])
    let peak_max = floor(1000 * vecmax(peak_all) + 0.5) / 1000
  end
  echo "gain_{$port} = $&gain_zero"
  echo "bw_{$port}_mhz = $&bandwidth_min"
  echo "peak_{$port}_db = $&peak_max"
  set copy_{$port} = "$&copy_zero"
end

* ZC is judged with P driven
echo "copy_zc = $copy_p"
.endc

.end
