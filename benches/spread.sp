spread: edge shift from a one-sigma threshold shift of each shared bias device, at tt
.include filter.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vsource src 0 dc {vcm} ac 1

.control
* Each shift is the kit's mismatch coefficient over the square root of one finger's gate area,
* divided by the square root of the finger count of the array. The deck holds at tt, where
* every delvto is zero without mismatch.
set lvt = msky130_fd_pr__nfet_01v8_lvt
set nfet = msky130_fd_pr__nfet_01v8
set pfet = msky130_fd_pr__pfet_01v8_lvt

* nominal
ac dec 100 10k 400k
meas ac peak max vdb(out)
let level = peak - 0.5
meas ac edge when vdb(out)=$&level fall=last
set nominal = "$&edge"

* reference, sixteen fingers of 1.583 mV
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  alter @m.xtop.xbias.xreference{$k}.{$lvt}[delvto] = 0.396m
end
ac dec 100 10k 400k
meas ac peak max vdb(out)
let level = peak - 0.5
meas ac edge when vdb(out)=$&level fall=last
let shift = 100*(edge/$nominal - 1)
set reference = "$&shift"
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  alter @m.xtop.xbias.xreference{$k}.{$lvt}[delvto] = 0
end

* k device, thirty-two fingers
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  alter @m.xtop.xbias.xscaled{$k}.{$lvt}[delvto] = 0.280m
end
ac dec 100 10k 400k
meas ac peak max vdb(out)
let level = peak - 0.5
meas ac edge when vdb(out)=$&level fall=last
let shift = 100*(edge/$nominal - 1)
set scaled = "$&shift"
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  alter @m.xtop.xbias.xscaled{$k}.{$lvt}[delvto] = 0
end

* pmos arrays, four units of 1.218 mV each
foreach device xmirror xcopy_reference xcopy_bias
  foreach k 1 2 3 4
    alter @m.xtop.xbias.{$device}{$k}.{$pfet}[delvto] = 0.609m
  end
  ac dec 100 10k 400k
  meas ac peak max vdb(out)
  let level = peak - 0.5
  meas ac edge when vdb(out)=$&level fall=last
  let shift = 100*(edge/$nominal - 1)
  set {$device} = "$&shift"
  foreach k 1 2 3 4
    alter @m.xtop.xbias.{$device}{$k}.{$pfet}[delvto] = 0
  end
end

* nbias diode, nine units of 0.434 mV
foreach k 1 2 3 4 5 6 7 8 9
  alter @m.xtop.xbias.xdiode_bias{$k}.{$nfet}[delvto] = 0.1445m
end
ac dec 100 10k 400k
meas ac peak max vdb(out)
let level = peak - 0.5
meas ac edge when vdb(out)=$&level fall=last
let shift = 100*(edge/$nominal - 1)
set diode = "$&shift"
foreach k 1 2 3 4 5 6 7 8 9
  alter @m.xtop.xbias.xdiode_bias{$k}.{$nfet}[delvto] = 0
end

* the tail of integrator 2, four units
foreach k a b c d
  alter @m.xtop.xint2.xmt1{$k}.{$nfet}[delvto] = 0.217m
end
ac dec 100 10k 400k
meas ac peak max vdb(out)
let level = peak - 0.5
meas ac edge when vdb(out)=$&level fall=last
let shift = 100*(edge/$nominal - 1)
set tail = "$&shift"
foreach k a b c d
  alter @m.xtop.xint2.xmt1{$k}.{$nfet}[delvto] = 0
end

let shared_pct = sqrt(($reference)^2 + ($scaled)^2 + ($xmirror)^2 + ($xcopy_reference)^2 + ($xcopy_bias)^2 + ($diode)^2)
echo nominal_khz = $nominal
echo reference_pct = $reference
echo scaled_pct = $scaled
echo mirror_pct = $xmirror
echo copy_reference_pct = $xcopy_reference
echo copy_bias_pct = $xcopy_bias
echo diode_pct = $diode
echo tail_pct = $tail
print shared_pct
.endc
.end
