hensd vcm replica testbench
* ----------------------------------------------------------------------------
* vcm_buffer.spice   vcm replica output impedance under load
* ----------------------------------------------------------------------------

.option num_threads=1
vdd     vdd     0       {vdd}

* ----------------------------------------------------------------------------
* one bias_gen per case: sensor capacitance and the 75 nA load
* ----------------------------------------------------------------------------
* The sensor network is the load capacitance with the 2 kOhm and 2 pF source
* network of the modulator benches beside it. The load is a bench current
* source, positive when vcm sources it.
.subckt vcm_case vdd vcm cload=4.7p iload=0
ibias   ibias   0       0.5u
xbias   vdd 0 ibias vpc vgg vnb vcm vref              bias_gen
csensor vcm     0       {cload}
rsource vcm     vsrc    2k
csource vsrc    0       2p
iload   vcm     0       dc {iload}
.ends vcm_case

xa1     vdd va1 vcm_case cload=4.7p iload=0
xa2     vdd va2 vcm_case cload=4.7p iload=75n
xa3     vdd va3 vcm_case cload=4.7p iload=-75n
xb1     vdd vb1 vcm_case cload=22p  iload=0
xb2     vdd vb2 vcm_case cload=22p  iload=75n
xb3     vdd vb3 vcm_case cload=22p  iload=-75n
xc1     vdd vc1 vcm_case cload=47p  iload=0
xc3     vdd vc3 vcm_case cload=47p  iload=-75n

* unit test currents into each vcm
ia1     0 va1   dc 0 ac 1
ia2     0 va2   dc 0 ac 1
ia3     0 va3   dc 0 ac 1
ib1     0 vb1   dc 0 ac 1
ib2     0 vb2   dc 0 ac 1
ib3     0 vb3   dc 0 ac 1
ic1     0 vc1   dc 0 ac 1
ic3     0 vc3   dc 0 ac 1

.control
  set noaskquit
  save va1 va2 va3 vb1 vb2 vb3 vc1 vc3

  op
  let vcm_v = v(va1)
  let vcm_source_mv = 1e3 * (v(va2) - v(va1))
  let vcm_sink_mv = 1e3 * (v(va3) - v(va1))
  echo "vcm_v = $&vcm_v"
  echo "vcm_source_mv = $&vcm_source_mv"
  echo "vcm_sink_mv = $&vcm_sink_mv"

  * Peak of |Zout| against the load capacitance alone, 1/(2 pi f C). It stays
  * near 1 where the loop does not ring and rises as its damping falls.
  ac dec 50 100 100meg
  let w = 2 * pi * frequency
  let peak_a1 = vecmax(mag(v(va1)) * w * 4.7p)
  let peak_a2 = vecmax(mag(v(va2)) * w * 4.7p)
  let peak_a3 = vecmax(mag(v(va3)) * w * 4.7p)
  let peak_b1 = vecmax(mag(v(vb1)) * w * 22p)
  let peak_b2 = vecmax(mag(v(vb2)) * w * 22p)
  let peak_b3 = vecmax(mag(v(vb3)) * w * 22p)
  let peak_c1 = vecmax(mag(v(vc1)) * w * 47p)
  let peak_c3 = vecmax(mag(v(vc3)) * w * 47p)
  compose peaks values $&peak_a1 $&peak_a2 $&peak_a3 $&peak_b1 $&peak_b2 $&peak_b3
  let vcm_peaking = vecmax(peaks)
  compose peaks_47p values $&peak_c1 $&peak_c3
  let vcm_peaking_47p = vecmax(peaks_47p)
  echo "peaking at 4.7 pF: $&peak_a1 unloaded, $&peak_a2 sourcing, $&peak_a3 sinking"
  echo "peaking at 22 pF: $&peak_b1 unloaded, $&peak_b2 sourcing, $&peak_b3 sinking"
  echo "vcm_peaking_47p = $&vcm_peaking_47p"
  echo "vcm_peaking = $&vcm_peaking"
.endc

.end
