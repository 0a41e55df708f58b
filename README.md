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

The table below is spec/table.md of the last full sign-off run: `.ci/run` on a clean clone of commit 732ddd0
(CI=true, empty HOME), which ran `signoff run signoff/leodll.toml` at the tt, slow and fast corners on
2026-12-21 and ended SIGNOFF FAIL in 68 minutes on 8 cores: 58 of its 85 items passed, and all three
planted faults were caught. It failed because the loop bench found no DC point for its start run at slow, 1 GHz, so
static_phase gave no value there; every other failed row was listed in signoff/pending. The run of 208f072, with the
bench back on its nominal trim, lost the same DC point (trim 9), so the cause is in this release's pump or detector
change, not in the trim ("leodll design failures", section 13); static_phase is listed in signoff/pending since. Only SIGNOFF PASS is
signed off, and SIGNOFF OPEN would mean that every failed row is listed with its reason in signoff/pending. Every figure is from the schematic or
from the model fitted to it; no block is drawn yet. "Not measured" means that the bench gave no figure there:
the combiner, ripple and phase-step benches are kept out of CI for their time (`make comb`, `make ripple`,
`make step`), and their figures by hand are given in signoff/pending and the datasheet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest output frequency of the slowest band (4 / line delay), control at its slow end | at most 3 | 2.6945 | GHz | fast temp=-40 | 1.9036 | 2.6945 | met on the schematic |
| highest output frequency of the fastest band (4 / line delay), control at its fast end | at least 4 | 4.1505 | GHz | slow temp=125 | 4.1505 | 7.5312 | met on the schematic |
| least overlap of two adjacent bands, as a share of the narrower band's range | at least 10 | 73.947 | % | slow temp=125 | 73.947 | 84.626 | met on the schematic |
| duty cycle of the worst of the four output periods, line delay offset by -8 and +8 ps | at least 45, at most 55 |  | % |  |  |  | not measured |
| the same duty cycle with mismatch, mean and 3 sigma | at least 45, at most 55 |  | % |  |  |  | not measured |
| peak-to-peak spread of the four output periods of one reference cycle | at most 20 |  | ps |  |  |  | not measured |
| the same period spread with mismatch, mean plus 3 sigma | at most 20 |  | ps |  |  |  | not measured |
| stretch: duty cycle within 50 +- 3 % | at least 47, at most 53 |  | % |  |  |  | not measured (stretch) |
| static phase error of the last tap, whole transistor loop, typical corner | at most 8 | 0.155 | ps | tt fref=1000000000.0 | 0.155 | 0.155 | met on the schematic |
| static phase error of the last tap (mean of tap 8 against the next tap 0, absolute), whole transistor loop, before trim | at most 8 |  | ps |  |  |  | not measured |
| stretch: static phase error within 5 ps | at most 5 |  | ps |  |  |  | not measured (stretch) |
| power from both supplies, locked, whole transistor loop and logic clock running | at most 90 | 85.672 | mW | tt fref=1000000000.0 | 85.672 | 85.672 | met on the schematic |
| peak-to-peak output period spread, 20 mV peak 10 MHz sine on the 2.5 V supply, control voltage held | at most 6 |  | ps |  |  |  | not measured |
| input over output frequency of the divide-by-8, from below to above every band | at least 7.99, at most 8.01 | 8 |  | tt fref=500000000.0 | 8 | 8 | met on the schematic |
| random jitter, rms edge jitter of the output from 10 kHz to f_ref/2, reference jitter excluded, worst over the reference range | at most 1.5 | 0.8902 | ps | slow | 0.6428 | 0.8902 | met on the schematic |
| from reset released to lock flagged, band search and trim included, worst over the reference range | at most 5 | 3.83 | us | slow | 3.179 | 3.83 | met on the schematic |
| least loop gain after trim, over the reference range | at least 0.04 | 0.058 |  | fast | 0.058 | 0.0611 | met on the schematic |
| greatest loop gain after trim, over the reference range | at most 0.1 | 0.0667 |  | fast | 0.0651 | 0.0667 | met on the schematic |
| loop bandwidth eps * f_ref / 2 pi, worst over the reference range | at most 16 | 10.592 | MHz | fast | 9.9647 | 10.592 | met on the schematic |
| references wrongly flagged or not flagged as outside every band, over a sweep that crosses the band edges | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| largest difference of model and transistor loop responses to a reference phase step, as a share of the step | at most 20 |  | % |  |  |  | not measured |
| worst error of the model's jitter against 2M/(2-eps), eps/(2-eps) and 1+4eps/(2-eps) at eps 0.05, 0.1, 0.5 | at most 10 | 2.038 | % | tt | 2.038 | 2.038 | met |
| failed checks of the logic's bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed logic | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed logic | at least 0 |  | ns |  |  |  | not measured |
| DRC violations of the routed logic in the kit's KLayout deck | at most 0 |  |  |  |  |  | not measured |
| LVS mismatches of the routed logic in the kit's KLayout deck | at most 0 |  |  |  |  |  | not measured |
| systematic d_B - d_A of one symmetric AND, worst of tap steps 125 and 167 ps | at most 2 | 1.319 | ps | slow | 0.314 | 1.319 | met on the schematic |
| DC current drawn from vcp or vcn by the ten cells, at vc = -0.4 and +0.4 V, under 1 % of I_cal | at most 30 | 5.5511e-08 | nA | tt | 5.5511e-08 | 5.5511e-08 | met on the schematic |
| line gain K_d of band 3 at vc = 0, the loop bench's check | at least 0.05 | 0.549 | ns/V | slow | 0.549 | 0.5931 | met on the schematic |
| the transistor loop's own loop gain, fitted to its settling from the start error | at least 0.04, at most 0.1 |  |  |  |  |  | not measured |
| up and dn overlap at zero phase difference | at most 150 | 146.59 | ps | slow | 79.037 | 146.59 | met on the schematic |
| change of the up minus dn pulse width over the change of phase, fb 4 ps early and 4 ps late, pump loaded; the trim sets I_CP K_d / C_f to 0.063 +- 5 %, so the loop gain stays inside 0.04 to 0.1 only for a detector gain of 0.8 to 1.25 | at least 0.8, at most 1.25 | 1.2419 |  | slow | 1.2103 | 1.2419 | met on the schematic |
| reset plus recovery: least time after a comparison before an edge is taken | at most 300 | 273.75 | ps | slow | 144.61 | 273.75 | met on the schematic |
| systematic skew of the two converter and PFD paths | at least -1, at most 1 | 0.139 | ps | slow | 0.063 | 0.139 | met on the schematic |
| phase difference at which win turns off, at least 20 ps | at least 20 | 21.484 | ps | fast | 21.484 | 27.734 | met on the schematic |
| phase difference at which win turns off, at most 40 ps | at most 40 | 27.734 | ps | tt | 21.484 | 27.734 | met on the schematic |
| net up minus dn over the first four comparisons after arm, line at V_min: the loop lengthens the line | at least 0 | 1.704 | ns | fast | 1.704 | 1.7624 | met on the schematic |
| static UP and DN sink match, worst of vc -0.4, 0 and +0.4 V | at most 1 | 0.034726 | % | slow | 0.019235 | 0.034726 | met on the schematic |
| net differential charge of equal 125 ps UP and DN pulses (at the pins) against a lone UP pulse, worst of vc -0.4, 0 and +0.4 V | at most 1 | 0.58128 | % | fast | 0.2921 | 0.58128 | met on the schematic |
| calibration current against I_CP / 144, worst of trim codes 0 and 15 | at least -5, at most 5 | 4.6242 | % | slow | -0.90439 | 4.6242 | met on the schematic |
| differential current at the pins with no pulses (vcn side less vcp side), hold high and low, worst of vc -0.4, 0 and +0.4 V | at most 0.6 | 0.08927 | uA | slow | 0.0043666 | 0.08927 | met on the schematic |
| common mode of vcp and vcn against vcm through presets, the cal ramp, the approach and a burst of 200 ps UP pulses from V_min | at most 30 | 28.806 | mV | fast | 27.029 | 28.806 | met on the schematic |
| time for a preset to bring vc within 10 mV of its level, from the far end | at most 16 | 14.794 | ns | slow | 6.8038 | 14.794 | met on the schematic |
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
| ref_ok falls no sooner than two clk_div periods at 750 MHz after the reference stops | at least 20 | 108.49 | ns | fast | 108.49 | 167.8 | met on the schematic |
| ref_ok falls within 300 ns after the reference stops | at most 300 | 167.8 | ns | slow | 108.49 | 167.8 | met on the schematic |
| ref_ok rises within 20 ns after the reference returns from a long stop | at most 20 | 5.1985 | ns | slow | 4.311 | 5.1985 | met on the schematic |
| smallest \|qp - qn\| over the six divider latches at the DC point: each latch starts resolved, not at its metastable balance | at least 50 | 293.75 | mV | fast fref=500000000.0 | 293.75 | 297.21 | met on the schematic |
| delay cell random jitter per edge at lock, estimate from .noise and charge kicks | at most 250 | 355.86 | fs | slow | 265.75 | 355.86 | missed on the schematic |
| receiver and lead cell random jitter per edge, estimate | at most 500 | 377.28 | fs | slow | 293.66 | 377.28 | met on the schematic |
| combiner and output buffer random jitter per edge, estimate | at most 400 | 353.51 | fs | slow | 186.15 | 353.51 | met on the schematic |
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
| outputs of ctrl that are x or z after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst statistical error (batch means) of the variance estimates behind variance_factors | at most 2 | 1.541 | % | tt | 1.541 | 1.541 | met |

The loop bench's six runs in that sign-off are below, one for each corner and reference. Each starts with the
line 30 ps short and runs 166 cycles, with the trim that the bench took from the calibration leg in that run.

| corner | reference | band | trim | start error (ps) | ε (fit) | first window (ps) | last window (ps) | spe_ps | power_mw | CPU s a simulated ns |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 GHz | 1 | 11 | -30.051 | 0.1686 | 0.154 | 0.155 | 0.155 | 85.672 | 5.736 |
| tt | 750 MHz | 5 | 7 | -31.467 | 0.1544 | 0.209 | 0.210 | 0.210 | 84.527 | 5.470 |
| slow | 1 GHz | 0 | 14 | no DC point for the start run, so no figure |  |  |  |  |  |  |
| slow | 750 MHz | 2 | 14 | -30.964 | 0.1912 | 0.277 | 0.282 | 0.282 | 74.156 | 4.836 |
| fast | 1 GHz | 4 | 5 | -31.037 | 0.1489 | 0.085 | 0.085 | 0.085 | 98.477 | 7.854 |
| fast | 750 MHz | 7 | 3 | -27.684 | 0.1464 | -0.025 | -0.024 | 0.024 | 97.664 | 6.851 |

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

The main job, the typical-corner run of the whole transistor loop at a 1 GHz reference, is

    make lock

It picks the band by its own open runs at the three presets and the trim by the logic's chord (an approach ramp
from V_min across the trim span), releases the loop from V_min as the sequence does, runs until the error has
settled, and plots tap 8 against tap 0 for every reference cycle, with vc, into
doc/plots/lock_tt.png. The tests, the measurement code's unit tests and then `signoff run
signoff/leodll.toml`, are

    make test

One bench at one corner runs with `make sim BENCH=line CORNER=slow`. The longer runs kept out of CI are make
targets too:

| target | what it runs |
|---|---|
| `make comb`, `make ripple`, `make step` | the combiner bench with its mismatch samples, the supply ripple bench and the phase-step comparison of model and transistors, at every corner (benches/sweeps.toml) |
| `make model-lock` | the model bench at tt and the model's lock from reset at 750 MHz into doc/plots/model_lock_tt.png |
| `make tuning` | the line bench at three corners and the tuning curves into doc/plots/tuning_*.png |
| `make crossings` | the short block benches at the crossed corners, recorded in doc/crossings.md |

The datasheet ("leodll datasheet"), the block pins and levels ("leodll block interfaces"), the review table
("leodll design review table") and the design failures with every attempt ("leodll design failures") are in doc/.
