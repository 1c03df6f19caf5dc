* Tildo core load step bench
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

* core with X and G2 joined
xcore vin 0 vout vref_f x x ibias ldo_en tildo_core

* load steps 10 to 450 uA at 10 us and back at 50 us, 1 us edges
iset aux set pwl(0 10u 10u 10u 11u 450u 50u 450u 51u 10u)
xload vout 0 set oscillator_load

.control
save v(vout)
echo "running load step"
tran 5n 100u 0 10n
linearize v(vout)

* settled levels before each edge
meas tran v_light find v(vout) at=9.9u
meas tran v_heavy find v(vout) at=49.9u
meas tran v_end find v(vout) at=99.9u
meas tran v_min min v(vout) from=10u to=50u
meas tran v_max max v(vout) from=50u to=100u
let undershoot = (v_light - v_min) * 1000
let overshoot = (v_max - v_heavy) * 1000
echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"
echo "v_light = $&v_light  v_heavy = $&v_heavy  v_end = $&v_end"

* ringing: swings through the settled level by more than 0.5 mV after each edge
let vo = v(vout)
let npoints = length(vo)
foreach edge rise fall
  if "$edge" = "rise"
    let start = 11u
    let stop = 50u
    let final = v_heavy
  else
    let start = 51u
    let stop = 100u
    let final = v_end
  end
  let side = 0
  let swings = 0
  let index = 0
  while index < npoints
    let t = time[index]
    if t > start & t < stop
      let error = vo[index] - final
      if error > 0.5m & side <= 0
        if side < 0
          let swings = swings + 1
        end
        let side = 1
      end
      if error < -0.5m & side >= 0
        if side > 0
          let swings = swings + 1
        end
        let side = -1
      end
    end
    let index = index + 1
  end
  let cycles = swings / 2
  echo "ringing_cycles_$edge = $&cycles"
end
.endc
.end
