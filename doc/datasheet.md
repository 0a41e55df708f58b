# leodll datasheet

## 1. Design

leodll multiplies a forwarded 750 MHz to 1 GHz clock by 4. The clock enters a CML receiver with a 100 Ω
termination and a built-in offset, so that an undriven input gives a static output. The receiver drives a delay
line of ten npn13G2 CML cells: a lead cell that gives tap 0, eight cells d1 to d8 that give taps 1 to 8, and a
tail cell whose output, tap 9, loads tap 8 exactly as the other taps are loaded and feeds the thermometer.

Each cell interpolates between a fast differential pair and a slow path (a pre-buffer and a second pair) on
shared rppd loads. The differential control vc = vcp − vcn steers the tail current between the two through an
sg13_hv_nmos pair whose gates are lifted by matched pmos followers, so vcp and vcn see MOS gates only and draw no
base current. A common disturbance of vcp and vcn cancels in the steering pair. Three binary cap_cmim loads set
the coarse band, and a higher vc gives a longer delay.

Every tap drives one equal CML input buffer, which stays biased whatever the sampler does, so the tap loads
never change. The buffers of taps 0 and 8 drive identical CML-to-CMOS converters into a tristate PFD of dynamic
edge cells at 1.2 V. The PFD raises `up` on the feedback edge and `dn` on the reference edge, and after `arm` rises
it takes a feedback edge first, so the first comparison is tap 8(n) against tap 0(n+1) and the loop can only
lengthen the line. The reference cell's discharge stack has a foot that the first `up` opens, so a tap 0 edge
only 30 ps after tap 8 is still taken, a little late. The outputs rise to full swing before the reset ends
them, because runt pulses gave the PFD and pump a dead zone of about ±4 ps. The up minus dn width changes 1.21 to 1.24 times as much as the phase at the detector's inputs (pfdgain bench), a gain that the loop's ε carries but the trim does not see. The other buffers carry a dummy of the converter input. Behind the buffers, CML latches sample
taps 1 to 9 at the tap 0 edge for the band search's thermometer, and `samp_en` powers them down in lock.

The charge pump is differential. UP steers an nmos sink of I_CP = 40 µA × (8 + code) from vcn and DN an equal
sink from vcp, each a low-voltage switch pair under sg13_hv cascodes that steers its current to a dump node when
off. Always-on pmos sources under a common-mode loop return the sinks' charge and hold (vcp + vcn)/2 at vcm. The
pump also has a calibration leg of I_CP/144, an approach leg of eight times that, three presets and a hold. The
loop capacitors are 5 pF of cap_cmim on each of vcp and vcn.

The combiner has four symmetric two-level AND gates, each two stacked gates with swapped inputs in parallel,
and a two-level OR tree, so each output half period comes from one adjacent tap pair. A CML buffer drives the
60 fF load of the link's sampler. A CML divide-by-8 clocks the logic, and a retriggerable one-shot with its own
rppd and cap_cmim time base reports whether the reference is present. The bias block is a bandgap with a
constant-swing tail bias (the unit leg's current follows 1/R_rppd) and a resistor string for vcm (1.2 V) and the
preset levels (1.0 and 1.4 V), and it starts by itself from a supply ramp.

## 2. Blocks

The blocks, their pins and levels are given in "leodll block interfaces". Every npn13G2 in the design runs with the kit's
self-heating network off (selft=0), because the network returned NaN in long transients of the block benches.
Every bistable or dynamic node has a DC-defined state: the PFD is held in reset while `arm` is low, the
reference detector's timing node sits at vdd_lo with a static clock, every divider latch is reset while the
IP's reset pin rst_n is low (a transistor beside the clock pair takes the whole tail, driven from a 2.5 V copy
of the reset), and the sampler's latches are unpowered while `samp_en` is low. The whole loop's start state (pump
held, one preset on, `arm` low, divider in reset) therefore has one DC solution, and every whole-loop run starts
from it with no node set by .ic. The default solver finds that point at every preset, trim and corner tried, but
KLU, which the transient runs need for their speed, stalls at a few of them (start bench).

## 3. Figures

Every figure below comes from the schematic (no block is drawn yet). The rows of the specification and the
project's own rows, with their worst figures, are in the README's results table, from the clean-clone `.ci/run`
named there. The figures that each block bench printed, at every corner and temperature it ran, are in
"leodll block figures", which doc/block_figures.py generates from that run's folder.

The main figures of that run at the typical corner are given below.

| block | figure | tt |
|---|---|---|
| line | band union, 4/D_line, 27 °C | 2.24 to 5.59 GHz, least overlap of adjacent bands 80 % |
| line | K_d of the line, band 3 at vc = 0 | 0.59 ns/V |
| line | supply current, ten cells | 11.9 mA |
| comb | d_B − d_A of one AND, worst of 124 and 167 ps steps | 0.55 ps (1.32 ps at slow) |
| samp | net offset, rising and falling data | +2.8 and +3.2 ps |
| samp | line delay moved by samp_en | −0.07 ps |
| c2c | delay, worst of rise and fall | 111 ps (144 ps at slow) |
| pfd | up and dn overlap at zero phase | 106.7 ps (146.6 ps at slow) |
| pfd | reset plus recovery | 201 ps (274 ps at slow) |
| pfd | path skew, converters included | +0.11 ps |
| pfd | pulse-width gain, fb 4 ps early and late | 1.22 (1.24 at slow) |
| cp | I_CP, code 0 / 15 | 312 / 876 µA |
| cp | static UP/DN match, worst of vc −0.4, 0, +0.4 V | 0.02 % |
| cp | net charge of equal 125 ps UP and DN pulses | 0.44 % |
| cp | differential leak with no pulses | 0.015 µA |
| cp | common mode through presets, cal ramp and a burst | 27.0 mV |
| div8 | ratio at 0.5 and 1.3 GHz | 8 |
| bias | start from an all-zero supply ramp | 1.95 µs (2.59 µs at slow) |
| loop | static phase error, settling run, 1 GHz / 750 MHz | 0.062 / 0.012 ps at tt (0.012 to 0.351 ps at every corner and both references), without mismatch; the converter and PFD path skew with mismatch (about ±23 ps at 3σ at tt, section 8) adds to it on a die |
| loop | loop gain fitted to the settling run, 1 GHz / 750 MHz, trim by the logic's chord | 0.0801 / 0.0806 at tt (0.0789 to 0.0842); the whole transistor loop's own was 0.0859 to 0.0979 (clean-clone CI of 005327d), because the behavioural line has no memory |
| loop | power from both supplies, locked, 1 GHz, ten transistor cycles started in lock | 85.2 mW |

The loop bench's figures for every corner and reference are in the README's second table, from the clean-clone
CI of d977d87. A whole transistor run to settling took 15 to 37 minutes of wall time under CI's load, so the
loop bench uses the specification's two runs in its place, each figure naming its run. The settling run swaps the
line, combiner, output buffer, sampler and divider for a behavioural model fitted to the bench's own transistor
open runs at the corner: a quadratic D(vc) through the three presets, the taps' and buffered taps' edge shape and
levels, and the left-out blocks' tails on vbn with their collectors at the open run's DC level, so the bias sees
its whole-loop load. Bias, receiver, converters, PFD, pump, filter and reference detector stay transistors. The
trim (the chord), the loop gain (loop.eps) and the static phase error (spe_ps) come from the settling run. The lock
run is ten reference cycles of the whole transistor loop, started in lock: the bench holds the filter at the
settled vc, reads the transistor line's own open-loop error, moves vc once so that tap 8 is 30 ps early of the
settled error, and releases the pump and the PFD. It gives the output edges in each reference cycle (four in every
cycle), the sign of the pump's correction after each comparison (never wrong), and the power (power_mw). The
settling run's line has no memory, so its loop gain reads 12 to 19 % under the transistor loop's, and its chord
gave trim 2 against the transistor chord's 1 at fast, 750 MHz (signoff/pending, settle_memory).
The line and block figures above are from
earlier runs of the same blocks; the line's tap loads are now the comb bench's, which raised the fast end of the band union by
about 3 % (4.26 GHz against 4.15 GHz at slow, 125 °C; line bench at tt and slow in the clean-clone run of be06412).

## 4. Limits not met

The rows not met, with their reasons, are listed in signoff/pending, and the design failures behind them in
"leodll design failures".

## 5. Logic and registers

The logic (rtl/ctrl.sv) runs on clk_div and synchronises s[9:1], win, ref_ok, ref_gap, vc_hi and vc_lo in two
flops each. Its internal reset is rst_n and bias_ok together, so no count starts on a bias that is still
rising. It resets to V_min with the pump held and the PFD disarmed, waits for the reference with oob set,
searches the band in three probes of twelve cycles, checks both ends of the band, moves once to the band above
where T lies within T/7 of the band's V_max end and the band above still reaches T/9 below it (so a later step
of T or a drift of the line has room both ways), calibrates ε over a ratiometric span of the tuning curve on
the approach and calibration legs, presets V_min and arms the PFD, and flags lock after 32 consecutive `win`.
The approach ends early where vc_hi rises, and vc_hi also cuts the approach current at once.

In lock, a vc_hi or vc_lo that stays set for 8 cycles steps the band by one toward it (vc_hi to the longer
band) and acquires again from V_min with the trim kept. The step is refused, with lock kept and a status bit
set, at band 0 or 7, under override, or straight back into the band just left, so a band that can only return
to itself never loops. A loss of `win` in 4 of 8 checks, a failed trim, an acquire timeout of 64 cycles or a
register restart returns it to the search. ref_gap (a missing reference edge) holds the pump and clears lock
at once, and a short gap ends in a new acquisition. ref_ok low clears lock, holds the pump and sets oob at
once, and the reference's return starts a new search.

Registers are written and read on clk_div through a 4-bit address and 8-bit data port. A write to the force
registers restarts the sequence, and the forced band and trim take effect in its reset state. A forced band
still runs both end checks and stops with oob set where they fail, until the next register write. A forced
trim still runs the calibration count and flags a code that puts ε outside 0.04 to 0.1 of the count's own
code.

| address | bits | access | meaning |
|---|---|---|---|
| 0 | 0 | rw | enable (1 after reset); 0 parks the sequencer at V_min with the pump held |
| 0 | 1 | w | restart: a 1 returns to reset and a new search |
| 1 | 2:0, 7 | rw | forced band, its enable; a write restarts |
| 2 | 3:0, 7 | rw | forced trim, its enable; a write restarts |
| 3 | 2:0 | w | probe that band at V_mid, taken only while enable is 0 |
| 3 | 7, 6, 2:0 | r | probe done, probe result late, probed band |
| 4 | 0, 1, 2, 7:4 | r | lock, oob, trim failure, state |
| 5 | 2:0, 7:4 | r | band and trim in use |
| 6 | 7:0 | r | ΔN of the last calibration |
| 7 | 5:0 | r | approach count of the last calibration |
| 8 | 0 | r, write 1 to clear | acquisition timed out |
| 8 | 1 | r, write 1 to clear | forced trim outside 0.04 to 0.1 of the count's code |
| 8 | 2 | r, write 1 to clear | band step refused |
| 8 | 3 | r, write 1 to clear | band stepped on vc_hi or vc_lo |
| 8 | 4 | r, write 1 to clear | short reference gap, acquired again |
| 8 | 5 | r | forced band failed its end checks and stopped (cleared by any write) |
| 8 | 6, 7 | r | band override active, trim override active |

The logic's own bench (`bash tb/run_logic.sh bench`, around a first-cut model with tt parameters) passes all
398 of its checks and locks from reset in 1.99 µs at 750 MHz and 1.59 µs at 1 GHz. The reset test in Icarus
(`bash tb/run_logic.sh reset`) finds no unknown output. The vc monitor, the missing-edge detector and bias_ok
are built in transistors, each with its own bench at the three corners, but act so far only in the model,
because the transistor top level does not hold them yet (signoff/pending).

The table below gives their figures (vcmon, refgap and biasok benches, `signoff sim signoff/leodll.toml BENCH
--corner C`).

| block | figure | tt | slow | fast |
|---|---|---|---|---|
| vcmon | vc_hi set and clear (mV) | 299.6, 266.4 | 309.4, 272.8 | 293.4, 262.0 |
| vcmon | supply current (mA) | 0.056 | 0.055 | 0.058 |
| refgap | time-out from the last crossing, stop low and high (ns) | 2.59, 2.74 | 2.82, 3.01 | 2.20, 2.32 |
| refgap | ref_gap low again after the first returning edge (ns) | 0.82 | 1.06 | 0.65 |
| refgap | supply current (mA) | 0.116 | 0.101 | 0.136 |
| biasok | bias_ok high after the bias is within 1 % (µs) | 0.30 | 0.18 | 0.31 |
| biasok | supply current (mA) | 0.028 | 0.026 | 0.030 |


## 6. Model, lock and random jitter

The real-number model in model/ has one module a block, with assertions, and is fitted at each corner by the
model bench (`signoff sim signoff/leodll.toml model --corner C`, benches/fit.py). The fit measures the line's
tap 0 to tap 8 delay at five control values in every band, I_CP at trim codes 0 and 15, the calibration and
approach legs at code 8, C_f, the presets and the pump's rail, and runs the model around rtl/ctrl.sv at nine
references from 750 MHz to 1 GHz, once more with a forced trim failure at the reference whose lock took
longest, and at references 2 % and 5 % either side of the band union's edges, both the model's and the
transistor line's at each temperature of the corner (see below). The sampler offset (3 ps), the window and the
divider and refdet delays are the model's own values. The detector's charge gain and the
line's memory are fitted by the step bench only (see below), so the model bench's loop settles at the
specification's ε = I_CP·K_d/C_f. The figures below come from the
model bench in the clean-clone `.ci/run` of 732ddd0 named in the README, except the flagged references and the
random jitter, which come from the model bench at 694ae8b (`signoff sim signoff/leodll.toml model --corner C
-j 2`, one corner at a time).

| figure | tt | slow | fast |
|---|---|---|---|
| lock from reset, worst reference, forced retry (µs) | 3.70 | 3.83 | 3.18 |
| ε after trim, least and greatest | 0.0611 to 0.0660 | 0.0607 to 0.0651 | 0.0580 to 0.0667 |
| bandwidth ε·f_ref/2π, greatest (MHz) | 10.17 | 9.96 | 10.59 |
| references wrongly flagged or not flagged | 4 | 2 | 2 |
| random jitter, rms from 10 kHz to f_ref/2, estimate (ps) | 0.83 | 0.85 | 0.89 |

A reference is graded against the transistor line, not against the model. The model bench runs the line
bench's circuit itself, at -40 °C, at the corner's temperature and at 125 °C, and measures the two ends of the
band union there: band 0 at V_min and band 7 at V_max. It also runs the samp bench's deck at the corner, whose
rising-data offset is the lead that data needs at the latch. A reference of period T counts as held when T less
that offset lies between the two ends at the corner's own temperature, where the model is fitted. The ends at
the other temperatures only add references to the sweep. Inside the union the truth rests on the band_overlap
row, which finds no gap between adjacent bands at any corner. The table below gives the ends in ps, with the
fit's own ends for comparison. The corners run at 27 °C (tt), 125 °C (slow) and -40 °C (fast).

| corner | band 0 at V_min, -40 / 27 / 125 °C | band 7 at V_max, -40 / 27 / 125 °C | fit at the corner's temperature, band 0 / band 7 | sampler offset, rising / falling |
|---|---|---|---|---|
| tt | 675.9 / 716.4 / 781.6 | 1762.5 / 1785.5 / 1834.3 | 695.1 / 1770.2 | 2.80 / 3.17 |
| slow | 858.0 / not run / 964.4 | 2003.7 / not run / 2100.9 | 938.7 / 2089.4 | 2.91 / 3.22 |
| fast | 531.4 / not run / 624.2 | 1484.5 / not run / 1540.9 | 514.0 / 1470.0 | 2.68 / 2.86 |

The out_of_band row is missed at every corner, by 4 references at tt, 2 at slow and 2 at fast. In each case the
model locks references just above the transistor line's fast end, because the fit's line is shorter than the
line bench's circuit, by 21 ps (3 %) at band 0 at V_min and by 15 ps at band 7 at V_max at tt. The two decks
differ in their tap loads. The fit loads each tap with the sampler's own input buffer and the converter input
stand-in behind it, while the line bench keeps its stand-in of a pair, two followers and 10 fF of wire a side on
every tap. The fit's own deck, walked through the truth's six slots, gave 695.5 and 1769.5 ps at tt (a scratch
run of benches/fit.py's line_deck outside any bench), so the difference lies in the circuits and not in the way
they are measured. The row can be met once both decks load the taps alike. Temperature moves the edges far more
than that (band 0 at V_min spans 676 to 782 ps from -40 °C to 125 °C at tt). The model's sampler takes its taps
3 ps after the tap 0 edge, which is a lead of -3 ps in the deck's terms against the measured +2.7 to +2.9 ps, so
the model sees the line about 6 ps off. At 2 % from an edge that changes no grade.

The jitter is an estimate from simulated device noise, with the reference's own jitter excluded, because
ngspice's devices are silent in a transient. The noise of each block was found from .noise at its bias points
along the cycle and from 20 to 24 small charge kicks in one transient (the edge shift per kick gives the
sensitivity), and enters the model as edge jitter. The sources are heard at both ends of the reference range,
750 MHz and 1 GHz, each in the band that the model's loop locks in there, with the trim code it chose and at the
vc where that band's fitted curve is one period long. The model's jitter run at each reference takes that
reference's own sources. The delay cell is heard twice, as built and with vbn shunted to ground, and the
difference is the bias noise. It is common to the whole line, so the model draws it once an edge and adds it to
every cell that the edge passes. The receiver's figure holds the lead cell's own noise, and the lead cell takes
no other. Each of the two converters adds its jitter to the PFD's error. The PFD's share covers its output stage
only, since its dynamic nodes have no DC point inside an edge. The estimate leaves out supply noise. Every noise
deck runs on ideal supplies, so noise on vdd and vdd_lo and ground bounce are not counted. The bias noise that
reaches the receiver, combiner and buffer is counted as each block's own, not as shared. Per edge, in fs rms, at
the worse of the two references:

| source | tt | slow | fast | budget |
|---|---|---|---|---|
| one delay cell, own and shared | 320 | 330 | 357 | 250 |
| of it, shared by the line (vbn) | 103 | 93 | 107 |  |
| receiver and lead cell | 341 | 351 | 391 | 500 |
| combiner and output buffer | 269 | 337 | 219 | 400 |
| one converter | 176 | 316 | 159 |  |
| PFD and pump, a comparison | 153 | 245 | 146 |  |

The model's jitter at 750 MHz and 1 GHz was 0.83 and 0.67 ps at tt, 0.85 and 0.69 ps at slow and 0.89 and
0.69 ps at fast. The operating point matters. At tt the cell's figure was 299 fs with every source heard at
1 GHz, band 3 and vc = 0, against 270 fs at 1 GHz in band 1 and 320 fs at 750 MHz in band 5, and the 750 MHz
lock in band 7 at fast gives 357 fs. Before these changes the model bench gave 0.73 ps at tt at d5ffc50, with
the sources heard at that single point, the converters left out, the bias noise drawn for each cell alone and the
lead cell given both its own and the receiver's figure.

About 90 % of a cell's noise at its balanced point comes from the slow path's pre-buffer. The model-only
factors bench (benches/factors.py) reproduces the seed paper's variance factors 2M/(2−ε), ε/(2−ε) and
1+4ε/(2−ε) within 2.04 % at ε of 0.05, 0.1 and 0.5, with a statistical error of 1.54 %, holding the lead
cell at its lock delay so that tap 0 is the paper's line input ("Analysis of random jitter in a clock
multiplying DLL architecture", section III). With the lead cell on vc, as in this design, the PFD and pump
term at tap 8 is 24.7 % above ε/(2−ε) at ε = 0.1. The model's lock from reset at tt, 750 MHz is in
doc/plots/model_lock_tt.png (`make model-lock`).

The step bench (benches/step.py, `make step`) compares the model with the whole transistor loop after a
20 ps reference phase step at 1 GHz. Its own fit adds two terms that the phase step shows. The line
remembers a lengthened phase, so an edge after a phase 1 ps longer comes 0.15 ps later at tt (0.21 to 0.22 ps
at slow and fast), and the detector and pump give 1.11 to 1.14 times the charge of I_CP for a phase error.
The largest difference of the two normalized error sequences over 3/ε cycles was 3.51 % at tt, 2.89 % at
slow and 3.34 % at fast by hand, against 12.3 to 20.3 % without the two terms (step bench on a copy of the
configuration, each corner, with the detector before its re-arm change), and 4.15 % at tt with this
release's detector. The bench runs in CI at every corner.

## 7. Output clock

The comb bench (benches/comb.sp) holds the line at 1/f_ref ± 8 ps with an ideal loop in the bench and
measures the four output periods of one reference cycle into 60 fF, with the sampler's input buffers on the
taps. Without mismatch the worst duty cycle is 47.53 % and the worst period spread 8.88 ps (slow, 1 GHz,
−8 ps), against 50 ± 5 % and 20 ps. With 20 mismatch samples the duty spans 42.41 to 57.06 % at tt, 38.08 to
59.15 % at slow and 43.87 to 55.48 % at fast (mean ± 3σ), and the period spread reaches 31.97, 38.93 and
27.60 ps (mean + 3σ), so both mismatch rows are missed. The kit gives each npn13G2 instance a 10 % sigma on
its area whatever its Nx, and the cells and AND gates use single instances. These figures are from
`signoff sim benches/sweeps.toml comb --corner C -j 4` at each corner on commit 50301ff, the same deck before
it moved into signoff/leodll.toml, at 16 to 20 s of CPU a run.

The ripple bench (benches/ripple.sp) puts a 10 MHz, 20 mV peak sine on the 2.5 V supply with vc held and takes
every output period from 0.2 to 0.76 of the ripple period, which holds both supply extremes and the steepest
slope. The spread is 0.87 and 0.47 ps at tt, 3.54 and 1.20 ps at slow and 0.18 and 1.73 ps at fast (1 GHz and
750 MHz), against 6 ps. At slow, 1 GHz a whole ripple period gave the same 3.54 ps, and at slow and fast both
references give the same longest and shortest periods whether the window ends at 0.76 or 0.8. Both benches run
in CI.

## 8. Matching

With 20 fixed-seed mismatch samples at tt, the tap steps have a sigma of 1.95 to 3.32 ps (tapstep bench,
budget 1.0 ps), the AND gates' skew about ±7 ps at 3σ (andmis, budget ±3 ps), the pump's source pair −2.30
to +1.81 % at 3σ (cpmatch, budget ±1 %), and the converter and detector path skew −22.8 to +23.4 ps at 3σ
(c2c bench, budget ±3 ps). These are listed in signoff/pending. The path skew sets the static phase error of the
last tap on a die, since the loop nulls the phase at the PFD's inputs, not at the taps. The pump's sinks, with
4 µm long units, match within −0.63 to +0.57 % at 3σ (cpmatch, clean-clone `.ci/run` of 732ddd0). The kit draws its
npn13G2 area and its MOS length error once an instance, whatever Nx, m or ng, so only separate instances
average; the attempts so far are in "leodll design failures", section 17.

