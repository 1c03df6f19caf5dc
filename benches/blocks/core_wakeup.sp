* Tildo core wake-up bench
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

* enable rises at 1 us with 5 ns edges
ven ldo_en 0 pulse(0 1.8 1u 5n 5n 1 2)

* bias sink standing in for the bias block, on from the start
iref aux bias_ref 2u
xbias_diode bias_ref bias_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_sink ibias bias_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* core with X and G2 joined
xcore vin 0 vout vref_f x x ibias ldo_en tildo_core

* load
iset aux set 450u
xload vout 0 set oscillator_load

.control
save v(vout)
foreach load 450u 10u
  echo "running load $load"
  alter iset dc = $load
  tran 5n 30u 0 10n
  linearize v(vout)
  let vo = v(vout)
  let v_start = vo[0]

  * preset the results, because a failed measure keeps its old value
  let v_final = -1
  let v_peak = -1
  meas tran v_final avg v(vout) from=28u to=30u
  meas tran v_peak max v(vout) from=0 to=30u
  if v_final < 0 | v_peak < 0
    echo "measure_failed_{$load} = 1"
  end

  * last time outside 1% of the final value
  let band = 0.01 * v_final
  let index = length(vo) - 1
  let t_out = 0
  while index > 0
    if abs(vo[index] - v_final) > band
      let t_out = time[index]
      break
    end
    let index = index - 1
  end
  let t_settle_us = (t_out - 1u) * 1e6
  echo "v_start_{$load} = $&v_start"
  echo "v_final_{$load} = $&v_final"
  echo "t_settle_us_{$load} = $&t_settle_us"
  echo "v_peak_{$load} = $&v_peak"
  destroy all
end
.endc
.end
