# leodll

leodll is a clock-multiplying DLL for the receive side of a die-to-die link on IHP SG13G2. It takes the
forwarded 750 MHz to 1 GHz clock and multiplies it by 4 to a 3.0 to 4.0 GHz bit clock. An eight-cell CML delay
line of npn13G2 interpolating cells is locked to one reference period by a tristate PFD, an sg13_hv charge pump
and a cap_cmim loop capacitor, and a rising-edge combiner builds the output from adjacent tap pairs. The
technique rests on the DLL analysis of van de Beek, Klumperink, Vaucher and Nauta, "Analysis of random jitter
in a clock multiplying DLL architecture" (sections II and III): a low loop gain ε keeps the line's own jitter
from accumulating, so the loop only has to hold the line at one reference period.

```
 refp/n ─► rx ─┬─► lead ─tap0─► d1 ─► ··· ─► d8 ─tap8─► tail ─tap9     vcdl: ten cells, vctrl, band[2:0]
 (50 Ω)        │       taps 0..7 ─► comb: 4 × AND(tap 2i, /tap 2i+1) ─► OR tree ─► outbuf ─► outp/n (60 fF)
               │       taps 0..9 ─► c2c, one a tap
               │          c2c(tap 0), c2c(tap 8) ─► pfd ─► up, dn ─► cp ─► vctrl (C_f) ─► every cell
               │          c2c(taps 0..9) ─► samp ─► s[9:1]
               └─► div8 ─► c2c ─► clk_div ─► refdet ─► ref_ok
 bias ─► vbn, vmid, vpre_min, vpre_max, icp
```

## Results

RESULTS_TABLE

## Pinout

The top level (circuits/leodll.spice) has the pins below. In this release the logic is not built, so its
outputs (band, trim, cal, appr, preset, hold, arm) are pins driven by the benches.

| pin | domain | meaning |
|---|---|---|
| refp, refn | 2.5 V CML | forwarded reference, ≥ 200 mV pp differential, common mode 1.6 to 2.2 V |
| outp, outn | 2.5 V CML | 3.0 to 4.0 GHz bit clock into 60 fF differential |
| band0..band2 | 1.2 V CMOS | coarse band of the delay line (band0 is the LSB; a higher code is a longer line) |
| trim0..trim3 | 1.2 V CMOS | pump current, I_CP = 40 µA × (8 + code) |
| cal, appr | 1.2 V CMOS | calibration current I_CP/140 and approach current 8·I_cal, upward |
| preset0, preset1 | 1.2 V CMOS | 01 V_min, 10 V_mid, 11 V_max, 00 released |
| hold, arm | 1.2 V CMOS | hold opens the pump; arm low holds the PFD reset |
| s1..s9 | 1.2 V CMOS | thermometer: tap k high at the tap 0 edge |
| win | 1.2 V CMOS | the last comparison's up and dn rose within the lock window |
| ref_ok, clk_div | 1.2 V CMOS | reference present; f_ref/8 logic clock |
| vdd, vdd_lo, vss | supply | 2.5 V, 1.2 V, ground |

## Use

The project needs `signoff`, the sign-off command installed on this machine, and ngspice 45 with the IHP SG13G2
kit under $PDK_ROOT. Only a signoff run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that
every failure is on the list in signoff/pending.

The main job, the typical-corner run of the whole transistor loop, is

    make lock

which also plots tap 8 against tap 0 for every reference cycle into docs/plots/lock_tt.png. In this release
the loop does not lock yet (docs/failures.md, section 3), so no plot is committed.

and the tests, the measurement code's unit tests and then `signoff run signoff/leodll.toml`, are

    make test

One bench at one corner runs with `make sim BENCH=line CORNER=slow`.

Further documents: docs/datasheet.md (the design and its figures), docs/blocks.md (block pins and levels),
docs/review.md (the review table), docs/failures.md (design failures and attempts).
