* Tildo output noise by source, quiet mode
.include @HEADER@
.include @NETLIST@
.include @CELLS@

.param iload=450u

* supplies and reference
* VIN carries an AC value only because ngspice's .noise aborts on an input source without one.
vin vin 0 dc {vdd} ac 1
vdrive drive 0 {vdd}
vref_source vref_bench 0 {vref}
rref_source vref_bench vref 10k
xcontrols drive 0 bias_en ldo_en bypass quiet_controls

* leaves wired as tildo_ldo, so that R_f's ends are reachable
xfilter vin 0 vref vref_f bypass tildo_filter
xbias vin 0 bias_en ibias tildo_bias
xcore vin 0 vout vref_f x x ibias ldo_en bypass tildo_core
xdischarge vin 0 vout ldo_en tildo_discharge
cwire_vref_f vref_f 0 15f
cwire_ibias ibias 0 10f

* load
iset 0 set {iload}
xload vout 0 set oscillator_load

* R_f is noiseless in the kit's model, so its current-to-output gain and conductance are taken here
iresistor_noise vref vref_f dc 0 ac 1
xspare vin 0 spare_vref spare_vref_f bypass tildo_filter
vspare_vref spare_vref 0 0.61
vspare_vref_f spare_vref_f 0 0.6

* The tail filter's res_xhigh_po is noiseless too: its gain comes from a current across it, and its
* conductance from a spare core held off with 10 mV across the filter.
itail_noise ibias xcore.quiet_bias dc 0 ac 0
xspare_core vin 0 0 spare_vref_f spare_x spare_x spare_ibias 0 0 tildo_core
vspare_ibias spare_ibias 0 {vdd - 0.7}
vspare_quiet xspare_core.quiet_bias 0 {vdd - 0.71}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let filter_conductance = abs(i(vspare_vref_f)) / 0.01
let tail_conductance = abs(i(vspare_quiet)) / 0.01
let vout_op = v(vout)

* A summary at every point puts each generator's output density in noise1.
noise v(vout) vin dec 50 10k 1meg 1
setplot noise1
let vout_op = onoise_spectrum * 0 + op1.vout_op
wrdata noise.dat onoise_spectrum vout_op
wrdata noise_sources.dat all

* current-to-output gains of the two filter resistors
alter vin acmag = 0
ac dec 50 10k 1meg
let resistor_gain = abs(v(vout))
let resistor_conductance = resistor_gain * 0 + op1.filter_conductance
wrdata noise_resistor.dat resistor_gain resistor_conductance
alter iresistor_noise acmag = 0
alter itail_noise acmag = 1
ac dec 50 10k 1meg
let resistor_gain = abs(v(vout))
let resistor_conductance = resistor_gain * 0 + op1.tail_conductance
wrdata noise_tail.dat resistor_gain resistor_conductance
.endc
.end
