* Tildo core loop gain bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/tildo_ea.spice
.include ../../cells/tildo_pass.spice
.include ../../cells/tildo_core.spice
.include ../include/load.spice
.temp 27

* supplies and reference
vin vin 0 1.8
vaux aux 0 1.8
vref vref_f 0 0.6
ven ldo_en 0 1.8

* bias sink standing in for the bias block
iref aux bias_ref 2u
xbias_diode bias_ref bias_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_sink ibias bias_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* core, loop broken between X and the G2 gate
xcore vin 0 vout vref_f x g2 ibias ldo_en tildo_core
vinject g2 x dc 0 ac 1

* load
iset aux set 10u
xload vout 0 set oscillator_load

.control
save v(x) v(g2) v(vout)
foreach load 10u 70u 450u
  echo "running load $load"
  alter iset dc = $load
  op
  echo "op_{$load}: vout = $&v(vout)  x = $&v(x)"
  if abs(v(vout) - 1.2) > 0.05
    echo "op_check_{$load} = fail"
  end
  * Stop at 100 MHz. Further up, the G2 gate capacitance loads X and the
  * ratio no longer reads as a loop gain.
  ac dec 40 10 100meg
  let loop = -v(x)/v(g2)
  let gain_db = vdb(loop)
  let phase_deg = 180/pi*cph(loop)

  * first and any further unity crossings
  let ncross = 0
  let ugf = 0
  let pm = 0
  let peak_db = -1000
  let peak_f = 0
  let phase_min = 0
  let index = 1
  let npoints = length(gain_db)
  while index < npoints
    let a = gain_db[index-1]
    let b = gain_db[index]
    if a >= 0 & b < 0
      let ncross = ncross + 1
      if ncross = 1
        let fraction = a/(a-b)
        let ugf = real(frequency[index-1]) * (real(frequency[index])/real(frequency[index-1]))^fraction / 1000
        let pm = 180 + phase_deg[index-1] + fraction*(phase_deg[index]-phase_deg[index-1])
      end
    end
    if ncross = 0 & b >= 0 & phase_deg[index] < phase_min
      let phase_min = phase_deg[index]
    end
    if ncross > 0 & b > peak_db
      let peak_db = b
      let peak_f = real(frequency[index])
    end
    let index = index + 1
  end

  * gain margin at the first -180 deg crossing after unity
  let gm = 0
  let fgm = 0
  let index = 1
  while index < npoints
    if real(frequency[index]) > ugf*1000 & phase_deg[index-1] > -180 & phase_deg[index] <= -180 & fgm = 0
      let fgm = real(frequency[index])
      let gm = -gain_db[index]
    end
    let index = index + 1
  end
  let dc_db = gain_db[0]
  echo "loop_dc_db_{$load} = $&dc_db"
  echo "ugf_khz_{$load} = $&ugf"
  echo "pm_deg_{$load} = $&pm"
  echo "gm_db_{$load} = $&gm  (at $&fgm Hz)"
  echo "unity_crossings_{$load} = $&ncross"
  echo "peak_after_unity_db_{$load} = $&peak_db  (at $&peak_f Hz)"
  echo "phase_min_above_unity_gain_deg_{$load} = $&phase_min"
  destroy all
end
.endc
.end
