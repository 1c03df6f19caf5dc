* Tildo error amplifier
.subckt tildo_ea VIN VSS VOUT VREF_F FB X G2 VG IBIAS QUIET_BIAS LDO_EN BYPASS

* bias input and tail
* The tail tracks the load. A fixed part keeps gm1 low at light load, a copy of the
* pass current raises it at full load, and a boost part slews X at wake-up.
xbias IBIAS IBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same load as in the bias start-up bench
xtail tail IBIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=6 l=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 3 uA, low gm1 at light load for the phase margin
xboost tail IBIAS boost VIN sky130_fd_pr__pfet_01v8_lvt w=54 l=2 nf=18 ad=7.83 as=8.7 pd=62.22 ps=69.6 $ 27 uA more, so X slews fast at wake-up
xboost_switch boost bypass_b boost_timed VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ closed while BYPASS is high
xboost_timer boost_timed boost_gate VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens 2 to 4 us after LDO_EN rises, lvt so that the boost lasts at ss_cold
xtrack tail VG VIN VIN sky130_fd_pr__pfet_01v8 w=7.5 l=0.35 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 1:53 of the pass array, 9 uA at full load for the line step

* boost timer
* End the boost a few us into SETTLE rather than at RELEASE. Its current moves
* the first stage's offset by a few mV, which would otherwise land on the release.
xtimer_res1 LDO_EN timer1 VIN sky130_fd_pr__res_xhigh_po w=0.35 l=20 $ fourteen 147 kOhm legs, 2.1 MOhm
xtimer_res2 timer1 timer2 VIN sky130_fd_pr__res_xhigh_po w=0.35 l=20 $ same leg
xtimer_res3 timer2 timer3 VIN sky130_fd_pr__res_xhigh_po w=0.35 l=20 $ same leg
xtimer_res4 timer3 timer4 VIN sky130_fd_pr__res_xhigh_po w=0.35 l=20 $ same leg
xtimer_res5 timer4 timer5 VIN sky130_fd_pr__res_xhigh_po w=0.35 l=20 $ same leg
xtimer_res6 timer5 timer6 VIN sky130_fd_pr__res_xhigh_po w=0.35 l=20 $ same leg
xtimer_res7 timer6 timer7 VIN sky130_fd_pr__res_xhigh_po w=0.35 l=20 $ same leg
xtimer_res8 timer7 timer8 VIN sky130_fd_pr__res_xhigh_po w=0.35 l=20 $ same leg
xtimer_res9 timer8 timer9 VIN sky130_fd_pr__res_xhigh_po w=0.35 l=20 $ same leg
xtimer_res10 timer9 timer10 VIN sky130_fd_pr__res_xhigh_po w=0.35 l=20 $ same leg
xtimer_res11 timer10 timer11 VIN sky130_fd_pr__res_xhigh_po w=0.35 l=20 $ same leg
xtimer_res12 timer11 timer12 VIN sky130_fd_pr__res_xhigh_po w=0.35 l=20 $ same leg
xtimer_res13 timer12 timer13 VIN sky130_fd_pr__res_xhigh_po w=0.35 l=20 $ same leg
xtimer_res14 timer13 boost_gate VIN sky130_fd_pr__res_xhigh_po w=0.35 l=20 $ same leg
xtimer_cap boost_gate VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, 2.1 us with the legs

* input pair
* The pair sits in its own n-well tied to the tail, which keeps the tail
* saturated at ss_cold.
* Each side is four units of 20/1, as drawn in the common-centroid array,
* so that every unit draws its own mismatch. A side totals 80/1.
xin_ref1 down_ref VREF_F tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 100 uS at 6 uA for the side, area for offset and flicker
xin_ref2 down_ref VREF_F tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ unit of xin_ref
xin_ref3 down_ref VREF_F tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ unit of xin_ref
xin_ref4 down_ref VREF_F tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ unit of xin_ref
xin_fb1 down_fb FB tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matches the xin_ref units
xin_fb2 down_fb FB tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ unit of xin_fb
xin_fb3 down_fb FB tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ unit of xin_fb
xin_fb4 down_fb FB tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ unit of xin_fb

* output mirrors
xdiode_ref down_ref down_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ large area for flicker, lvt so the pair keeps 100 mV over saturation at ff_hot
xdiode_fb down_fb down_fb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches xdiode_ref
xcopy_ref up down_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1:1 copy
xpull_down X down_fb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1:1 copy
xdiode_up up up VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long L for offset, lvt for headroom over xcopy_ref
xpull_up X up VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy

* release catch
* A copy of the OTA output, unbalanced 1.25 to 1 against the FB side, feeds a diode only once
* FB sits about 8 mV above VREF_F. Its mirror then sinks VOUT, which catches a fast load release
* that the loop lags at light load. The diode keeps the catch proportional, because a bare node
* between the copies integrates their difference and rings.
xcatch_up catch up VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xpull_up, 3 uA
xcatch_down catch down_fb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=12 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 0.625 of xpull_down, holds catch low in regulation
xcatch_diode catch catch VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ takes only the excess of xcatch_up
xcatch VOUT catch VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=10.44 pd=63.48 ps=76.18 $ 120 diode units, a few hundred uA at full imbalance

* second stage
* The pair compares G2 with the quiet VREF_F, so VIN ripple reaches the drive
* branch only through the tail, whose gate is filtered.
xstage_tail stage_tail QUIET_BIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ ten bias units, 20 uA, sets the pair's transconductance and so the noise at 1 MHz
xstage_g2 drive G2 stage_tail stage_tail sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ low source-gate voltage leaves the tail saturated at ss_cold
xstage_ref VSS VREF_F stage_tail stage_tail sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ matches xstage_g2
xdiode_drive drive drive VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 2 for noise, lvt so the pair's G2 side keeps its headroom at ff_hot
xsink VG drive VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four diode units, saturated down to VG 0.45 V

* tail gate filter
* Short the filter while BYPASS is high, so that the tail follows IBIAS through
* the whole wake-up and goes quiet at release with the reference filter.
xquiet_res1 IBIAS quiet1 VIN sky130_fd_pr__res_xhigh_po w=0.35 l=135 $ eight 1 MOhm legs in an n-well on VIN, 8 MOhm
xquiet_res2 quiet1 quiet2 VIN sky130_fd_pr__res_xhigh_po w=0.35 l=135 $ same leg
xquiet_res3 quiet2 quiet3 VIN sky130_fd_pr__res_xhigh_po w=0.35 l=135 $ same leg
xquiet_res4 quiet3 quiet4 VIN sky130_fd_pr__res_xhigh_po w=0.35 l=135 $ same leg
xquiet_res5 quiet4 quiet5 VIN sky130_fd_pr__res_xhigh_po w=0.35 l=135 $ same leg
xquiet_res6 quiet5 quiet6 VIN sky130_fd_pr__res_xhigh_po w=0.35 l=135 $ same leg
xquiet_res7 quiet6 quiet7 VIN sky130_fd_pr__res_xhigh_po w=0.35 l=135 $ same leg
xquiet_res8 quiet7 QUIET_BIAS VIN sky130_fd_pr__res_xhigh_po w=0.35 l=135 $ same leg
xquiet_cap QUIET_BIAS VIN sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF to VIN holds the tail's source-gate voltage; more slows IBIAS at wake-up
xquiet_switch QUIET_BIAS bypass_b IBIAS VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, because a regular device with its body on VIN barely passes 0.86 V at ss_cold
xbypass_n bypass_b BYPASS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, drives one small gate
xbypass_p bypass_b BYPASS VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, drives one small gate

* Miller compensation
* Keep the capacitor on X. On a low-impedance mirror node the inner loop
* rings near 10 MHz.
xzero VOUT comp VSS sky130_fd_pr__res_high_po w=1.41 l=10 $ 2.6 kOhm, best phase margin over load
xmiller comp X sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6 $ 15 pF, with C_ff across the divider, for the line step

* hold VG at VIN and X a diode drop below it while disabled
xhold_x x_hold LDO_EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weaker than xhold_vg, so VG clamps first
xhold_x_diode X X x_hold VIN sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds X a diode drop below VIN, near where the pair turns on, to shorten the slew at enable
xhold_vg VG LDO_EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the pass device off first when LDO_EN falls
.ends tildo_ea
