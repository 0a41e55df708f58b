# leodll

leodll is a clock-multiplying DLL for the receive side of a die-to-die link on IHP SG13G2. It takes the
forwarded 750 MHz to 1 GHz clock and multiplies it by 4 to a 3.0 to 4.0 GHz bit clock. An eight-cell CML delay
line of npn13G2 interpolating cells is locked to one reference period by a tristate PFD, a differential sg13_hv
charge pump and cap_cmim loop capacitors on vcp and vcn, and a rising-edge combiner builds the output from
adjacent tap pairs. The technique rests on the DLL analysis of van de Beek, Klumperink, Vaucher and Nauta,
"Analysis of random jitter in a clock multiplying DLL architecture" (sections II and III): a low loop gain ε
keeps the line's own jitter from accumulating, so the loop only has to hold the line at one reference period.

```
 refp/n ─► rx ─┬─► lead ─tap0─► d1 ─► ··· ─► d8 ─tap8─► tail ─tap9      vcdl: ten cells, vcp/vcn, band[2:0]
 (50 Ω)        │       taps 0..7 ─► comb: 4 × AND(tap 2i, /tap 2i+1) ─► OR tree ─► outbuf ─► outp/n (60 fF)
               │       taps 0..9 ─► samp: one always-biased input buffer a tap
               │          buffers 0, 8 ─► c2c ─► pfd ─► up, dn ─► cp ─► vcp, vcn (C_f) ─► every cell
               │          buffers 1..9 at buffer 0 ─► CML latches ─► s[9:1]   (samp_en)
               └─► div8 ─► c2c ─► clk_div ─► refdet ─► ref_ok
 bias ─► vbn, vcm, vpre_lo, vpre_hi, icp
```

## Results

The table below is spec/table.md of the last full sign-off run: `.ci/run` on a clean clone of commit d977d87
(CI=true, empty HOME), which ran `signoff run signoff/leodll.toml` at the tt, slow and fast corners on
2026-12-24. It ended SIGNOFF OPEN after 49 minutes (2928 s) on 8 cores of an AMD EPYC host, with nothing else
running on the machine but two monitors that read /proc every 10 s: 37 minutes of benches (2242 s) and 11 of planted faults (666 s). 89 of 112 spec items
passed, and all three planted faults were caught. Every failed row is listed with its reason in signoff/pending.
Only SIGNOFF PASS is signed off.

This host is faster than the 2.0 GHz Xeon of the earlier runs: 312e4e7, nearly the work of c4f220b, took
4047 s here against 7842 s there. At that ratio this run would take about 95 minutes on the Xeon, over the 90
minutes that CI must keep to (review_V17). The run is 28 % under 312e4e7's on this host, because the benches
now start a second deck only while a core is free, so the machine's load stays at its cores ("leodll design
failures", section 26). A second clean-clone `.ci/run`, of 171d7db (this table and the docs, no bench or circuit
changed), gave the same spec/table.md and took 3535 s (spec 2800 s, faults 710 s) on the same host, so the time
varies by about a fifth from run to run there; at the Xeon's ratio that run would take about 114 minutes.

Every figure is from the schematic or from the model fitted to it, because no block is drawn yet.
duty_mismatch and period_spread_mismatch are missed after three recorded attempts, which the locked limits
record as out of reach, and the flow rows wait for the logic's flow. "Not measured" means that the bench gave
no figure there.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest output frequency of the slowest band (4 / line delay), control at its slow end | at most 3 | 2.7218 | GHz | fast temp=-40 | 1.9199 | 2.7218 | met on the schematic |
| highest output frequency of the fastest band (4 / line delay), control at its fast end | at least 4 | 4.2636 | GHz | slow temp=125 | 4.2636 | 7.7875 | met on the schematic |
| least overlap of two adjacent bands, as a share of the narrower band's range | at least 10 | 73.874 | % | slow temp=125 | 73.874 | 84.809 | met on the schematic |
| duty cycle of the worst of the four output periods, line delay offset by -8 and +8 ps | at least 45, at most 55 | 47.527 | % | slow fref=1000000000.0 offset=-8e-12 | 47.527 | 51.57 | met on the schematic |
| the same duty cycle with mismatch, mean and 3 sigma | at least 45, at most 55 | 38.085 | % | slow fref=1000000000.0 offset=-8e-12, 3sigma of 20 samples | 38.085 | 59.148 | missed on the schematic |
| peak-to-peak spread of the four output periods of one reference cycle | at most 20 | 8.88 | ps | slow fref=1000000000.0 offset=-8e-12 | 7.836 | 8.88 | met on the schematic |
| the same period spread with mismatch, mean plus 3 sigma | at most 20 | 38.932 | ps | slow fref=750000000.0 offset=8e-12, 3sigma of 20 samples | -5.9318 | 38.932 | missed on the schematic |
| stretch: duty cycle within 50 +- 3 % | at least 47, at most 53 | 47.527 | % | slow fref=1000000000.0 offset=-8e-12 | 47.527 | 51.57 | met on the schematic (stretch) |
| static phase error of the last tap, whole transistor loop, typical corner | at most 8 | 0.062 | ps | tt fref=1000000000.0 | 0.062 | 0.062 | met on the schematic |
| static phase error of the last tap (mean of tap 8 against the next tap 0, absolute), whole transistor loop, before trim | at most 8 | 0.351 | ps | slow fref=1000000000.0 | 0.012 | 0.351 | met on the schematic |
| stretch: static phase error within 5 ps | at most 5 | 0.351 | ps | slow fref=1000000000.0 | 0.012 | 0.351 | met on the schematic (stretch) |
| power from both supplies, locked, whole transistor loop and logic clock running | at most 90 | 85.211 | mW | tt fref=1000000000.0 | 85.211 | 85.211 | met on the schematic |
| peak-to-peak output period spread, 20 mV peak 10 MHz sine on the 2.5 V supply, control voltage held | at most 6 | 3.54 | ps | slow fref=1000000000.0 | 0.18 | 3.54 | met on the schematic |
| input over output frequency of the divide-by-8, from below to above every band | at least 7.99, at most 8.01 | 8 |  | tt fref=500000000.0 | 8 | 8 | met on the schematic |
| random jitter, rms edge jitter of the output from 10 kHz to f_ref/2, reference jitter excluded, worst over the reference range | at most 1.5 | 0.9046 | ps | fast | 0.8289 | 0.9046 | met on the schematic |
| from reset released to lock flagged, band search and trim included, worst over the reference range | at most 5 | 3.883 | us | slow | 3.232 | 3.883 | met on the schematic |
| least loop gain after trim, over the reference range | at least 0.04 | 0.0572 |  | tt | 0.0572 | 0.0584 | met on the schematic |
| greatest loop gain after trim, over the reference range | at most 0.1 | 0.066 |  | fast | 0.0633 | 0.066 | met on the schematic |
| loop bandwidth eps * f_ref / 2 pi, worst over the reference range | at most 16 | 10.025 | MHz | slow | 9.4421 | 10.025 | met on the schematic |
| references wrongly flagged or not flagged as outside every band, over a sweep that crosses the band edges | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| largest difference of model and transistor loop responses to a reference phase step, as a share of the step | at most 20 | 5.67 | % | slow | 2.95 | 5.67 | met on the schematic |
| worst error of the model's jitter against 2M/(2-eps), eps/(2-eps) and 1+4eps/(2-eps) at eps 0.05, 0.1, 0.5 | at most 10 | 2.038 | % | tt | 2.038 | 2.038 | met |
| failed checks of the logic's bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed logic | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed logic | at least 0 |  | ns |  |  |  | not measured |
| DRC violations of the routed logic in the kit's KLayout deck | at most 0 |  |  |  |  |  | not measured |
| LVS mismatches of the routed logic in the kit's KLayout deck | at most 0 |  |  |  |  |  | not measured |
| combiner supply current over the measured reference cycle | at most 7 | 6.8161 | mA | tt fref=1000000000.0 offset=8e-12 | 6.8161 | 6.8161 | met on the schematic |
| output buffer supply current over the measured reference cycle | at most 3 | 2.9776 | mA | tt fref=1000000000.0 offset=8e-12 | 2.9776 | 2.9776 | met on the schematic |
| systematic d_B - d_A of one symmetric AND, worst of tap steps 125 and 167 ps | at most 2 | 1.319 | ps | slow | 0.314 | 1.319 | met on the schematic |
| DC current drawn from vcp or vcn by the ten cells, at vc = -0.4 and +0.4 V, under 1 % of I_cal | at most 30 | 6.9389e-08 | nA | slow | 5.5511e-08 | 6.9389e-08 | met on the schematic |
| line gain K_d of band 3 at vc = 0, inside the 0.32 to 0.91 ns/V that the trim (I_CP 0.32 to 0.92 mA, C_f 5 pF) brings to the logic's aim of I_CP K_d / C_f = 0.058 | at least 0.32, at most 0.91 | 0.5497 | ns/V | slow | 0.5497 | 0.5941 | met on the schematic |
| start-state DC points of the whole loop (pump held, preset on, arm low, divider in reset) at V_min, V_mid and V_max that the first solver setting does not solve, or solves off the preset or with a divider latch at balance | at most 0 | 2 |  | slow fref=750000000.0 | 0 | 2 | missed on the schematic |
| solver settings the loop bench needed for the DC points of its runs | at most 1 | 2 |  | slow fref=1000000000.0 | 1 | 2 | missed on the schematic |
| the loop's own loop gain, fitted to the settling run's error from the start error (behavioural line, combiner, sampler and divider, the other blocks transistors) | at least 0.04, at most 0.1 | 0.0842 |  | slow fref=1000000000.0 | 0.0789 | 0.0842 | met on the schematic |
| fewest output rising edges in one reference cycle of the whole transistor loop started in lock (ten cycles) | at least 4 | 4 |  | tt fref=750000000.0 | 4 | 4 | met on the schematic |
| most output rising edges in one reference cycle of the whole transistor loop started in lock (ten cycles) | at most 4 | 4 |  | tt fref=750000000.0 | 4 | 4 | met on the schematic |
| comparisons of the whole transistor loop started in lock with tap 8 30 ps early, 1 ps or more off the settling run's error, after which the pump moves vc the wrong way | at most 0 | 0 |  | tt fref=750000000.0 | 0 | 0 | met on the schematic |
| up and dn overlap at zero phase difference | at most 150 | 146.59 | ps | slow | 79.037 | 146.59 | met on the schematic |
| change of the up minus dn pulse width over the change of phase, fb 4 ps early and 4 ps late, pump loaded; the trim aims I_CP K_d / C_f at 0.058 +- 5 %, so the loop gain stays inside 0.04 to 0.1 for a detector gain of 0.73 to 1.64, and this row holds it to 0.8 to 1.25 | at least 0.8, at most 1.25 | 1.2419 |  | slow | 1.2103 | 1.2419 | met on the schematic |
| reset plus recovery: least time after a comparison before an edge is taken | at most 300 | 273.75 | ps | slow | 144.61 | 273.75 | met on the schematic |
| systematic skew of the two converter and PFD paths | at least -1, at most 1 | 0.139 | ps | slow | 0.063 | 0.139 | met on the schematic |
| phase difference at which win turns off, at least 20 ps | at least 20 | 21.484 | ps | fast | 21.484 | 27.734 | met on the schematic |
| phase difference at which win turns off, at most 40 ps | at most 40 | 27.734 | ps | tt | 21.484 | 27.734 | met on the schematic |
| net up minus dn over the first four comparisons after arm, line at V_min: the loop lengthens the line | at least 0 | 1.704 | ns | fast | 1.704 | 1.7624 | met on the schematic |
| static UP and DN sink match, worst of vc -0.4, 0 and +0.4 V | at most 1 | 0.034726 | % | slow | 0.019235 | 0.034726 | met on the schematic |
| net differential charge of equal 125 ps UP and DN pulses (at the pins) against a lone UP pulse, worst of vc -0.4, 0 and +0.4 V | at most 1 | 0.58125 | % | fast | 0.29207 | 0.58125 | met on the schematic |
| calibration current against I_CP / 144, worst of trim codes 0 and 15 | at least -5, at most 5 | 4.6242 | % | slow | -0.90439 | 4.6242 | met on the schematic |
| differential current at the pins with no pulses (vcn side less vcp side), hold high and low, worst of vc -0.4, 0 and +0.4 V | at most 0.6 | 0.08927 | uA | slow | 0.0043666 | 0.08927 | met on the schematic |
| common mode of vcp and vcn against vcm through presets, the cal ramp, the approach and a burst of 200 ps UP pulses from V_min | at most 30 | 28.806 | mV | fast | 27.029 | 28.806 | met on the schematic |
| time for a preset to bring vc within 10 mV of its level, from the far end | at most 16 | 14.794 | ns | slow | 6.8037 | 14.794 | met on the schematic |
| divider edges with the far die off (0 V differential input) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| ref_ok with the far die off | at most 0.1 | 7.9272e-07 | V | slow | 7.5161e-08 | 7.9272e-07 | met on the schematic |
| net sampler offset, rising data against the tap 0 clock | at least -10, at most 10 | 2.9085 | ps | slow | 2.6815 | 2.9085 | met on the schematic |
| net sampler offset, falling data against the tap 0 clock | at least -10, at most 10 | 3.2235 | ps | slow | 2.8635 | 3.2235 | met on the schematic |
| tap converter delay, CML crossing to the 0.6 V crossing, worst of rise and fall of both converters | at most 150 | 143.88 | ps | slow | 87.463 | 143.88 | met on the schematic |
| mean +- 3 sigma of the converter and PFD path skew with device mismatch | at least -3, at most 3 | 23.408 | ps | tt, 3sigma of 20 samples | -22.81 | 23.408 | missed on the schematic |
| detector nodes away from a rail at the DC point with arm low, behind the converters | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| line delay, tap 0 to tap 8, with samp_en high minus low, band 3 at vc = 0, 1 GHz | at least -1, at most 1 | -0.113 | ps | fast | -0.113 | -0.02 | met on the schematic |
| sampler current with samp_en low: input buffers and converter stand-ins | at most 4 | 3.7922 | mA | tt | 3.7922 | 3.7922 | met on the schematic |
| sampler current added by samp_en high | at most 6 | 5.2848 | mA | tt | 5.2848 | 5.2848 | met on the schematic |
| ref_ok at the DC point with the detector's clock held at mid-rail: one defined low state | at most 0.1 | 7.8553e-07 | V | slow | 4.8699e-08 | 7.8553e-07 | met on the schematic |
| ref_ok falls no sooner than two clk_div periods at 750 MHz after the reference stops | at least 20 | 108.49 | ns | fast | 108.49 | 167.81 | met on the schematic |
| ref_ok falls within 300 ns after the reference stops | at most 300 | 167.81 | ns | slow | 108.49 | 167.81 | met on the schematic |
| ref_ok rises within 20 ns after the reference returns from a long stop | at most 20 | 5.2048 | ns | slow | 4.3143 | 5.2048 | met on the schematic |
| smallest \|qp - qn\| over the six divider latches at the DC point: each latch starts resolved, not at its metastable balance | at least 50 | 352.31 | mV | fast fref=500000000.0 | 352.31 | 356.98 | met on the schematic |
| delay cell random jitter per edge at lock, estimate from .noise and charge kicks | at most 250 | 361.91 | fs | fast | 319.68 | 361.91 | missed on the schematic |
| receiver and lead cell random jitter per edge, estimate | at most 500 | 396.03 | fs | fast | 340.96 | 396.03 | met on the schematic |
| combiner and output buffer random jitter per edge, estimate | at most 400 | 339.84 | fs | slow | 217.67 | 339.84 | met on the schematic |
| sigma of the tap 0 to tap 1 step with mismatch, band 3 at vc = 0, 1 GHz, loads of the line bench | at most 1 | 2.3181 | ps | tt, sigma of 20 samples | 2.3181 | 2.3181 | missed on the schematic |
| sigma of the tap 1 to tap 2 step with mismatch, band 3 at vc = 0, 1 GHz, loads of the line bench | at most 1 | 2.8778 | ps | tt, sigma of 20 samples | 2.8778 | 2.8778 | missed on the schematic |
| sigma of the tap 2 to tap 3 step with mismatch, band 3 at vc = 0, 1 GHz, loads of the line bench | at most 1 | 1.9456 | ps | tt, sigma of 20 samples | 1.9456 | 1.9456 | missed on the schematic |
| sigma of the tap 3 to tap 4 step with mismatch, band 3 at vc = 0, 1 GHz, loads of the line bench | at most 1 | 2.8602 | ps | tt, sigma of 20 samples | 2.8602 | 2.8602 | missed on the schematic |
| sigma of the tap 4 to tap 5 step with mismatch, band 3 at vc = 0, 1 GHz, loads of the line bench | at most 1 | 3.3193 | ps | tt, sigma of 20 samples | 3.3193 | 3.3193 | missed on the schematic |
| sigma of the tap 5 to tap 6 step with mismatch, band 3 at vc = 0, 1 GHz, loads of the line bench | at most 1 | 2.7465 | ps | tt, sigma of 20 samples | 2.7465 | 2.7465 | missed on the schematic |
| sigma of the tap 6 to tap 7 step with mismatch, band 3 at vc = 0, 1 GHz, loads of the line bench | at most 1 | 3.1631 | ps | tt, sigma of 20 samples | 3.1631 | 3.1631 | missed on the schematic |
| sigma of the tap 7 to tap 8 step with mismatch, band 3 at vc = 0, 1 GHz, loads of the line bench | at most 1 | 2.9052 | ps | tt, sigma of 20 samples | 2.9052 | 2.9052 | missed on the schematic |
| d_B - d_A of AND 0 (taps 0 and 1) with mismatch, mean and 3 sigma, 125 ps step at 1 GHz | at least -3, at most 3 | -7.1454 | ps | tt, 3sigma of 20 samples | -7.1454 | 5.7369 | missed on the schematic |
| d_B - d_A of AND 1 (taps 2 and 3) with mismatch, mean and 3 sigma, 125 ps step at 1 GHz | at least -3, at most 3 | -7.8327 | ps | tt, 3sigma of 20 samples | -7.8327 | 7.7863 | missed on the schematic |
| d_B - d_A of AND 2 (taps 4 and 5) with mismatch, mean and 3 sigma, 125 ps step at 1 GHz | at least -3, at most 3 | -7.371 | ps | tt, 3sigma of 20 samples | -7.371 | 5.4475 | missed on the schematic |
| d_B - d_A of AND 3 (taps 6 and 7) with mismatch, mean and 3 sigma, 125 ps step at 1 GHz | at least -3, at most 3 | -7.9727 | ps | tt, 3sigma of 20 samples | -7.9727 | 5.9828 | missed on the schematic |
| static UP less DN sink current over their mean with mismatch, vc = -0.4 V, trim code 8, mean and 3 sigma | at least -1, at most 1 | -0.5804 | % | tt, 3sigma of 20 samples | -0.5804 | 0.5685 | met on the schematic |
| static UP less DN sink current over their mean with mismatch, vc = 0 V, trim code 8, mean and 3 sigma | at least -1, at most 1 | -0.60536 | % | tt, 3sigma of 20 samples | -0.60536 | 0.55185 | met on the schematic |
| static UP less DN sink current over their mean with mismatch, vc = +0.4 V, trim code 8, mean and 3 sigma | at least -1, at most 1 | -0.63053 | % | tt, 3sigma of 20 samples | -0.63053 | 0.53543 | met on the schematic |
| vcn less vcp common-mode source current over their mean with mismatch, sources at the sinks' mean lock current (about 90 uA), mean and 3 sigma | at least -1, at most 1 | -2.2959 | % | tt, 3sigma of 20 samples | -2.2959 | 1.8121 | missed on the schematic |
| time from the supply at 95 % until vbn, vcm, vpre_lo and vpre_hi are within 1 % of their operating point, worst of a 10 ns and a 10 us ramp from all-zero | at most 3 | 2.5882 | us | slow | 1.5033 | 2.5882 | met on the schematic |
| unit leg current under the loop's 28 mA of tails | at least 95, at most 105 | 100.39 | uA | tt | 100.39 | 100.39 | met on the schematic |
| unit leg emitter drop against 200 mV, worst of the corner temperature, -40 and 125 C | at most 3 | 1.9564 | % | slow | 0.78765 | 1.9564 | met on the schematic |
| vcm against 1.2 V, worst of the corner temperature, -40 and 125 C | at most 30 | 22.056 | mV | slow | 11.682 | 22.056 | met on the schematic |
| vpre_lo against 1.0 V, worst of the corner temperature, -40 and 125 C | at most 25 | 16.232 | mV | slow | 8.9177 | 16.232 | met on the schematic |
| vpre_hi against 1.4 V, worst of the corner temperature, -40 and 125 C | at most 35 | 27.109 | mV | slow | 13.011 | 27.109 | met on the schematic |
| bias block supply current, pump reference included | at most 0.6 | 0.45811 | mA | slow | 0.41841 | 0.45811 | met on the schematic |
| vc at which vc_hi rises, vc rising at 10 mV/us | at least 250, at most 350 | 309.39 | mV | slow | 293.4 | 309.39 | met on the schematic |
| vc at which vc_lo rises, vc falling at 10 mV/us | at least -350, at most -250 | -309.26 | mV | slow | -309.26 | -293.49 | met on the schematic |
| vc_hi's rising trip less its falling trip | at least 10, at most 60 | 31.398 | mV | fast | 31.398 | 36.594 | met on the schematic |
| vc_lo's falling trip less its rising trip, in vc | at least 10, at most 60 | 31.49 | mV | fast | 31.49 | 36.46 | met on the schematic |
| output crossings beyond one rise and one fall of each output over the triangle | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| largest move of either set point with the common mode of vcp and vcn 30 mV above or below vcm (DC sweeps in 0.2 mV steps) | at most 10 | 0.2 | mV | slow | 0 | 0.2 | met on the schematic |
| largest DC current into vcp or vcn, DC points at vc = 0, +-0.22, +-0.38 and +-0.45 V | at most 1 | 3.4694e-09 | nA | tt | 3.4694e-09 | 3.4694e-09 | met on the schematic |
| 2.5 V and 1.2 V supply current together, worst of the DC points | at most 0.1 | 0.055702 | mA | tt | 0.055702 | 0.055702 | met on the schematic |
| lowest asserted output, DC points and the holds at both ends of the triangle | at least 1 | 1.14 | V | slow | 1.14 | 1.26 | met on the schematic |
| highest deasserted output, DC points and the holds at both ends of the triangle | at least -0.05, at most 0.2 | 1.0418e-07 | V | fast | 1.0418e-07 | 8.787e-07 | met on the schematic |
| bias_ok's rise less the moment vbn, vcm, vpre_lo and vpre_hi are within 1 % of their operating point, worst of a 10 ns and a 10 us supply ramp from all-zero with vdd_lo up | at least 0, at most 0.5 | 0.18 | us | slow | 0.18 | 0.31 | met on the schematic |
| bias_ok at the operating point | at least 1 | 1.14 | V | slow | 1.14 | 1.26 | met on the schematic |
| highest bias_ok over both start runs with the bias held at zero, or with vdd at zero and vdd_lo up | at most 0.2 | 0.08193 | V | slow | 0.040227 | 0.08193 | met on the schematic |
| 2.5 V and 1.2 V supply current together at the operating point | at most 0.05 | 0.027522 | mA | tt | 0.027522 | 0.027522 | met on the schematic |
| last reference edge (rxp and rxn crossing) to ref_gap rising, long stops low and high: longer than the 1.333 ns period at 750 MHz | at least 2, at most 3.3 | 2.2033 | ns | fast | 2.2033 | 3.0061 | met on the schematic |
| ref_gap pulses over 22 running cycles at 750 MHz and 22 at 1 GHz | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| three missing edges at 1 GHz: first missing edge's expected time to ref_gap high | at most 3.5 | 2.3208 | ns | slow | 1.7059 | 2.3208 | met on the schematic |
| three missing edges at 1 GHz: first returning edge to ref_gap low | at most 2 | 1.0616 | ns | slow | 0.65093 | 1.0616 | met on the schematic |
| ref_gap at the DC point with 0 V differential, behind the receiver and at the detector's own pins | at least 1 | 1.14 | V | slow | 1.14 | 1.26 | met on the schematic |
| 2.5 V and 1.2 V supply current together while running, worse of 750 MHz and 1 GHz | at most 0.15 | 0.11565 | mA | tt | 0.11565 | 0.11565 | met on the schematic |
| outputs of ctrl that are x or z after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst statistical error (batch means) of the variance estimates behind variance_factors | at most 2 | 1.541 | % | tt | 1.541 | 1.541 | met |

The loop bench's six points in that sign-off are below. Each picks its band by transistor open runs, and the
settling run (behavioural line, combiner, buffer, sampler and divider fitted to those open runs; the other
blocks transistors) takes its trim from the chord of an approach ramp across the logic's span at code 8 (ε(8)),
is released from V_min and stops at its first check, every 8 cycles, where its last two 32-cycle windows agree
within 0.25 ps (the length it was sized for in parentheses). ε is fitted from the first comparison within 30 ps
of lock ("fit from"). The lock run is ten cycles of the whole transistor loop: the filter is held at the settled
vc while the transistor line's open-loop error is read, moved once to put tap 8 30 ps early of the settled
error ("first error"), and the pump and PFD are then released. Each figure is from the point's command.log.

| corner | reference | band | ε(8), chord | trim | start error (ps) | fit from | cycles run (most) | ε (fit) | first window (ps) | last window (ps) | spe_ps | CPU s a simulated ns | open-loop error (ps) | first error (ps) | last error (ps) | output edges a cycle | wrong corrections (judged) | power_mw | lock CPU s a simulated ns | DC settings |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 GHz | 1 | 0.0552 | 9 | -246.315 | 31 | 142 (211) | 0.0801 | -0.124 | 0.062 | 0.062 | 0.728 | -2.365 | -28.448 | -6.368 | 4 to 4 | 0 (10) | 85.211 | 4.018 | 1 |
| tt | 750 MHz | 5 | 0.0725 | 5 | -265.142 | 32 | 142 (213) | 0.0806 | -0.203 | 0.012 | 0.012 | 0.685 | -1.727 | -30.772 | -7.579 | 4 to 4 | 0 (10) | 84.059 | 3.305 | 1 |
| slow | 1 GHz | 0 | 0.0399 | 15 | -86.170 | 11 | 123 (188) | 0.0842 | 0.212 | 0.351 | 0.351 | 0.673 | -17.444 | -28.138 | -1.311 | 4 to 4 | 0 (10) | 74.490 | 4.691 | 2 |
| slow | 750 MHz | 2 | 0.0470 | 12 | -208.607 | 27 | 140 (208) | 0.0805 | -0.042 | 0.131 | 0.131 | 0.661 | -2.884 | -29.806 | -4.631 | 4 to 4 | 0 (10) | 73.793 | 3.376 | 1 |
| fast | 1 GHz | 4 | 0.0807 | 3 | -265.852 | 34 | 150 (215) | 0.0789 | -0.154 | -0.017 | 0.017 | 0.758 | -1.747 | -30.946 | -8.600 | 4 to 4 | 0 (10) | 97.961 | 4.945 | 1 |
| fast | 750 MHz | 7 | 0.0905 | 2 | -382.347 | 39 | 153 (223) | 0.0812 | -0.296 | -0.159 | 0.159 | 0.658 | 9.296 | -34.105 | -10.334 | 4 to 4 | 0 (10) | 97.390 | 4.315 | 1 |

## Pinout

The top level (circuits/leodll.spice) has the pins below. The logic (rtl/ctrl.sv) runs so far only around the
real-number model (its own bench and the model bench), so at the transistor top level its outputs (band, trim, cal, appr, preset, hold, arm,
samp_en) are pins driven by the benches.

| pin | domain | meaning |
|---|---|---|
| refp, refn | 2.5 V CML | forwarded reference, ≥ 200 mV pp differential, common mode 1.6 to 2.2 V |
| outp, outn | 2.5 V CML | 3.0 to 4.0 GHz bit clock into 60 fF differential |
| band0..band2 | 1.2 V CMOS | coarse band of the delay line (band0 is the LSB; a higher code is a longer line) |
| trim0..trim3 | 1.2 V CMOS | pump current, I_CP = 40 µA × (8 + code) |
| cal, appr | 1.2 V CMOS | calibration current I_CP/144 and approach current 8·I_cal, both lengthening |
| preset0, preset1 | 1.2 V CMOS | 01 V_min, 10 V_mid, 11 V_max, 00 released |
| hold, arm | 1.2 V CMOS | hold steers every pump sink into the dump node; arm low holds the PFD reset |
| samp_en | 1.2 V CMOS | high powers the sampler's latches, drivers and converters (its input buffers stay on) |
| rst_n | 1.2 V CMOS | the IP's reset, low = reset: holds every divider latch in one state (and resets ctrl) |
| s1..s9 | 1.2 V CMOS | thermometer: tap k high at the tap 0 edge |
| win | 1.2 V CMOS | the last comparison's up and dn rose within the lock window |
| ref_ok, clk_div | 1.2 V CMOS | reference present; f_ref/8 logic clock |
| vcp, vcn | analog test | loop control, vc = vcp − vcn from −0.4 V (shortest line) to +0.4 V around 1.2 V |
| vdd, vdd_lo, vss | supply | 2.5 V, 1.2 V, ground |

## Use

The project needs `signoff`, the sign-off command installed on this machine, ngspice 45 with the IHP SG13G2
kit under $PDK_ROOT, and Icarus Verilog (iverilog, vvp) for the logic and the model. Only a signoff run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that
every failure is on the list in signoff/pending.

The main job, the loop bench at the typical corner and a 1 GHz reference, is

    make lock

It picks the band by its own transistor open runs at the three presets, fits the behavioural line to them, takes
the trim by the logic's chord (an approach ramp from V_min across the trim span) on the settling run's line,
releases the settling run from V_min as the sequence does and runs it until the error has settled, then runs ten
cycles of the whole transistor loop started in lock. It plots the settling run's tap 8 against tap 0 for every
reference cycle, with vc, into
doc/plots/lock_tt.png. The tests, the measurement code's unit tests and then `signoff run
signoff/leodll.toml`, are

    make test

One bench at one corner runs with `make sim BENCH=line CORNER=slow`. Other runs are make targets too:

| target | what it runs |
|---|---|
| `make comb`, `make ripple`, `make step` | one long bench of CI on its own, at every corner, condition and sample |
| `make comb-seed SEED=2` | the comb bench at its worst condition (slow, 1 GHz, −8 ps) with another draw of 20 mismatch samples |
| `make model-lock` | the model bench at tt and the model's lock from reset at 750 MHz into doc/plots/model_lock_tt.png |
| `make tuning` | the line bench at three corners and the tuning curves into doc/plots/tuning_*.png |
| `make crossings` | the short block benches at the crossed corners, recorded in doc/crossings.md |

The datasheet ("leodll datasheet"), the block pins and levels ("leodll block interfaces"), the review table
("leodll design review table") and the design failures with every attempt ("leodll design failures") are in doc/.
