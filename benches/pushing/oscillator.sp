* Tildo pushing, oscillator from an ideal supply
.include @HEADER@
.include @OSCILLATOR@

vsupply supply 0 @SUPPLY@
xoscillator supply 0 outp outn power_oscillator

* kick of about 5 mV across the tank to start it
ikick 0 outp pulse(0 50u 10p 10p 10p 50p)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn vsupply#branch
tran 0.5p 40n 0 0.5p
let isupply = -i(vsupply)
wrdata @DATA@ outp outn isupply
.endc
.end
