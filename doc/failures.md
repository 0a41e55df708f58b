# leodll design failures

Each entry gives the failure, its cause, the fix and the run that showed it. Runs name the bench, the corner
and the command.

## 1. Behavioural loop and measurement

| failure | cause | fix | run |
|---|---|---|---|
| The loop bench's post step found no taps in loop.data | the deck writes v(xdut.tap0p); measure.py read v(tap0p) | `--prefix xdut.` names the instance | `.ci/run` on a clean clone, loop at tt |
| measure.py read 288 edge pairs and 85.5 ps from a dead loop whose taps sat at 0 V differential | numerical noise crossed zero many times | an edge counts only after the signal has passed 50 mV on both sides of zero; a unit test holds a dead line | the tt loop.data of that CI run, then `python3 -m pytest tests` |
| The static phase error of the behavioural loop read 187.7 ps although tap 8 and tap 0 coincided. | The measure took the first tap 0 edge after tap 8; a tap 0 edge a fraction of a picosecond early fell into the next cycle. | Tap 0 is searched from half a period before tap 8, so either sign is seen (the same rule in benches/measure.py). | `make ideal` (benches/loop_ideal.sp, no corner) |

## 2. Blocks

Runs below are `signoff sim signoff/leodll.toml BENCH --corner C` on the schematic unless a scratch deck is
named; scratch decks were copies of a bench's generated deck, run with `ngspice -b`, and are not kept.

| block | failure | cause | fix | run |
|---|---|---|---|---|
| every npn13G2 | "temperature limiting function received NaN", then the time step stalls | the kit's self-heating network | selft=0 on every npn13G2 (its thermal resistance is then zero) | scratch div deck, tt, 1.3 GHz |
| dcell | A three-level npn stack (signal pair, npn steering pair, npn tail) has no headroom | about 0.4 V short at 2.5 V | sg13_hv_nmos steering pair on gates lifted by matched pmos followers | scratch operating points, tt and fast at 125 °C |
| dcell | The time step collapsed at 125 °C with vctrl at 0.8 V | a starved pair | 20 µA rhigh keep-alive on each pair's emitter node | line, tt, temp=125 |
| line bench | Upper bands at the slow corner lost edges at a 1 GHz drive | a half period is too short for their settling | the bench drives the line at 750 MHz, the only reference that uses a line over 1 ns | scratch line deck, slow, 125 °C |
| line bench | One transient at tt, 27 °C lost its operating point ("timestep too small" at the initial time point) | the KLU solver; the default solver finds it | KLU removed from the deck | line, tt (signoff run), then the same deck without KLU in plain ngspice |
| line bench | fast at 125 °C, vctrl 1.6 V: every transient stops at 0.22 ns, "timestep too small" in the bench's driver npn | not found | open: range rows have no figure at that point | line, fast, temp=125 |
| comb | d_B − d_A was −2.3 ps | the lower pair's off leg went straight to the output, so turn-on waited for a cold upper pair | cascode with its base at vdd on the off leg | comb_and, tt: −0.22 and −0.40 ps after |
| comb | The first and second pulse through the OR differed by 0.8 ps | stacked nodes drifted while their current was off | 11 µA rhigh bleed on every upper and cascode node | scratch comb_and deck, tt: 1.95 to 0.34 ps period spread |
| comb | The bleeds left a 9 mV level offset, −1.0 ps skew | outp carried 12 µA more than outn | one 12 µA replica bleed on outn | comb_and, tt: −0.44 ps |
| rx | A 2:1 area ratio gave an offset of about 4.9 sigma of the kit's mismatch | too small a built-in offset | 3:1 ratio, 28 mV at 27 °C | worked out, not simulated |
| div8 | ratio_cml read 6.84 | start-up crossings were counted | count after three output cycles | div, tt, fref=0.5e9 |
| refdet | The time base was 160 ns at tt, too near 200 ns at slow | 79 kΩ timing resistor | 68 kΩ | rxidle, tt |
| bias | vbn oscillated at 1.35 MHz, 3.4 mV pp | the follower carried only base current into 10 pF | 10 kΩ pull-down (100 µA) | bias, tt: 54° phase margin after |
| bias | Core output followed the supply, −17 dB at 10 MHz | no filter | 150 kΩ and 4 pF on every output | bias, tt: −53.7 dB after |
| bias | The core oscillated at 8 MHz, 1.4 V pp | a 2 pF capacitor on the mirror diode put a pole inside the loop | removed; the amplifier has its own filtered bias line | bias, tt: 0.29 mV pp vbn ripple after |
| samp | A single-ended sense amplifier against a 0.6 V reference never resolved falling data | the reference scheme | replaced by a static master-slave flip-flop | samp, tt |
| samp | Offset +54.5 ps (rising data) and +0.4 ps (falling) at tt, +85.5 ps rising at slow | the flip-flop's setup time differs for rising and falling data; not cured by stronger input gates | open: samp_offset rows unmet | samp, tt, slow, fast |
| c2c | The output never switched at the fast corner | a comparator tail transistor with its gate at vdd_lo had no gain there | a kit resistor as the tail | pfd, fast |
| c2c | Shifted nodes were about 250 ps slow | the level-shift resistor and node capacitance | 30 fF bypass capacitor | pfd, tt |
| pfd | Reset through three gates gave 170 to 200 ps overlap | gate delays of 45 to 55 ps a stage | one gate straight from the cells' internal nodes | pfd, tt and slow |
| pfd | Blind window 423 ps at tt, 308 ps at fast; no figure at slow | the same gate delays; at slow the bench's window start catches the previous pulse | open: pfd_blind row unmet; a CML PFD is the next attempt | pfd, tt, slow, fast |
| cp | Equal 150 ps UP and DN pulses left 15.1 % net charge at tt | both switches of a pair partly off at mid-rail gate crossings, so the common nodes moved and bled charge into vctrl | drivers that differ by polarity after identical level shifters; the DN final stage a buffer so both widths follow the same edges | cp, tt: 0.25 % at vctrl 1.2 V after |
| cp | After that fix: 3.4 % at tt, 6.1 % at slow and 13.5 % at fast, worst over vctrl | the crossing still depends on relative drive strength, which moves with corner and vctrl | open: pump_qmatch row unmet; gate drives clamped near the common nodes are the next attempt | cp, tt, slow, fast |
| cp | The 2.5 V drivers swallowed 150 ps pulses | latch level shifter too slow | current-mirror shifter and a fixed 0.3 ns stretch, equal in UP and DN | scratch cp deck, tt |
| cp bench | A failed charge measure read as a perfect match | the result started at zero | it starts at 1 nC, so a failed measure fails | cp, tt |

## 3. Whole transistor loop (first_lock, static_phase, power)

The loop did not run on the first build; three attempts are recorded. The second build's attempts follow them. With attempt 7 the loop bench settled at every corner and reference: spe_ps 0.425, 0.508, 0.890, 0.690, 0.299 and 0.164 ps at tt, slow and fast, 1 GHz and 750 MHz (`signoff sim signoff/leodll.toml loop --corner C --at fref=F`).

| attempt | what was run | result | cause found | next |
|---|---|---|---|---|
| 1 | DC operating point of the whole loop (benches/loop.sp at tt, plain ngspice on the generated deck), then with rshunt 1e9, KLU, gmin 1e-10, itl1 300 to 1000, noopiter, gmin and source steps, and .nodeset of the bias nodes | every variant failed or ran past 300 s, ending in nan node voltages and "timestep too small" | blocks added one at a time with the bias block: with rshunt 1e9, bias + rx + line + comb/outbuf + ten c2c converged in 12 s and any further block (cp, pfd, samp, div8) broke it; without rshunt the comb and outbuf already broke it; the nan source is not found | find the first device that gives nan; check the combiner's saturated cascodes and floating bleed nodes |
| 2 | supplies ramped from 0 in 5 ns with uic and .ic on the bias filter outputs, 40 ns at tt | 40 ns took 7 minutes (about 50 ms a 5 ps step); the bandgap never started (vbn 0.05 V) | the .ic values are not held while the supply ramps | bias nodes started from their own operating point |
| 3 | the committed benches/loop.sp: a 2 ns ramp of supplies, logic pins and clock common mode from a trivial zero operating point, 21 bias nodes and vctrl from the bias block's own tt operating point, band 3 and trim 8 fixed, 24 ns at tt | the loop started, but the bandgap fell (vbg 1.07 to 0.54 V, vbn 0.99 to 0.70 V by 24 ns), the line stopped switching at 16.6 ns and the PFD never fired; 11.8 s of run time a simulated ns, so 150 ns takes about 30 minutes | the capacitors of ca and pb are tied to vdd, so their start values are kicked as vdd ramps; the bias block's vbn under the whole loop's tail load is not checked | leave ca and pb out of the start state or ramp more slowly; solve the combiner's DC point so that the supplies can start high; shorten the settled window |

The pump's charge mismatch (pump_qmatch, 3.4 to 13.5 %) would itself give tens of ps of static phase error, so
the loop needs that row met before first_lock can be.

### Attempt 4: the second build at tt, 1 GHz

| what was run | result | cause found | next |
|---|---|---|---|
| The loop bench (`signoff sim` of the loop bench at tt, fref = 1e9, on this build's circuits with the rebuilt pump): its own band pick (band 1, D = 972.6 ps at vc = 0), trim 8 (ε = 0.062 by design), a start 25 ps short, 162 cycles | the loop runs and holds lock: tap 8 against tap 0 reads +8.4 ps ten cycles after release and +3.4 ps at the end, but the last two 32-cycle means (3.85 and 3.50 ps) differ by 0.36 ps, over the 0.25 ps of the settled test, so the bench prints no spe_ps; 5.9 s of CPU a simulated ns | the first comparison after `arm` missed its reference edge: the PFD's fbseen latch is set by the up pulse and arms the dn cell about 100 ps later, so a tap 0 edge only 25 ps after tap 8 is not taken, the first up pulse lasts about a period, vc jumps by 110 mV and the common mode by −50 mV, and the error overshoots to +28 ps; after that a mode much slower than ε (about 100 cycles) drags the error from 8 to 3.4 ps | arm the PFD's two cells at the falling edge of the reference (both then take the next fb and ref edges for any tap 8 between half a period and one period after ref); find the slow mode (the pump's dump node and the bias lines are saved in a diagnosis run) |

### Attempt 5: a start beyond the PFD's arming delay

| what was run | result | cause found | next |
|---|---|---|---|
| A diagnosis copy of the loop bench with a start 120 ps short (one constant changed, extra vectors saved: vcm, vbn, the pump's dump node, up, dn), `signoff sim` at tt, 1 GHz, 196 cycles | settled: window means −3.44 and −3.20 ps (0.24 ps apart), spe 3.20 ps, ε from the fit 0.22, power 84.4 mW, 5.5 s of CPU a simulated ns | the first comparison is now taken right; a slow approach from below remains, just inside the settled test | the loop bench's start set to 120 ps (the probes reach vc = −0.4 V for it), and a band that drops edges at the reference counts as too long in the band pick; the rerun at every corner is in the README's second table |

### Attempt 6: a 30 ps start with the PFD's start foot

| what was run | result | cause found | next |
|---|---|---|---|
| The PFD's dn cell got a third stack device, a foot that the fbseen latch opens, in place of arming the dn cell from fbseen (the up cell got an always-on twin). The loop bench's start went back to 30 ps short. `signoff sim signoff/leodll.toml loop --corner tt --at fref=1e9`, 166 cycles | the first comparison pairs the right edges and the first up pulse no longer lasts a period (PFD and pump alone at tt, with the later 1.2 µm outputs and a 29.4 ps input gap: dn rises 144 ps after up and up is 172 ps wider than dn); but the run was not settled: window means −3.66 and −3.34 ps (0.32 ps apart) | a diagnosis copy of the same run with more vectors saved and 300 cycles (band 1, trim 8, same start) settled at −2.58 ps (windows −2.71 and −2.58). The error approached its end value with a time constant of about 150 cycles, while ε by design is 0.062. The PFD's outputs widened up over dn by 4.6 to 11 ps during that approach, yet vc moved by only 0.01 to 0.4 mV a cycle. The pump alone with held control nodes and bench drivers was balanced (−0.04 ps) and gave 9.9 ps of net charge for a 5 ps wider up pulse. The line drew 0.7 and 3.3 nA from vcp and vcn. The PFD and pump together, on the loop capacitors at a fixed input phase, gave 0.13 ps of net up charge a cycle for tap 8 4 ps early, and 3.7 ps for 8 ps early. That is a dead zone of about ±4 ps. At lock the PFD's outputs were runts of 0.84 V (weak 0.8 µm set devices, reset before the output finished rising), and the pump's drivers pass runts of nearly equal height almost alike | stronger PFD output set devices |

### Attempt 7: full-swing PFD outputs

| what was run | result | cause found | next |
|---|---|---|---|
| PFD output pmos XMQ2 and XMQ4 at 1.2, 1.6 and 2.4 µm (from 0.8 µm), the PFD and pump on the loop capacitors at input phases −8 to +4 ps, 60 ns each | net charge a cycle against phase: at 1.2 µm +13.6, +5.9, +2.7, +0.50, −1.7 and −4.9 ps for −8, −4, −2, 0, +2 and +4 ps, a gain of 1.1 around zero; at 1.6 µm a gain of 0.82 around zero; at 2.4 µm 0.91. The common mode of vcp and vcn fell with the set strength: −21, −31 and −45 mV from vcm. The pfd bench with 1.2 µm (tt, slow, fast) gave an overlap of 135, 186 and 98 ps, so 186 ps at slow is over the 150 ps of pfd_overlap | the reset ends the pulse before a weak output finishes rising. A faster output pulse lengthens the overlap at slow | 1.2 µm kept; the loop rerun is in the next row. pfd_overlap at slow is in signoff/pending |
| The loop bench with the 1.2 µm outputs and the 30 ps start, `signoff sim signoff/leodll.toml loop --corner tt --at fref=1e9`, 166 cycles | settled: window means +0.422 and +0.425 ps, spe_ps 0.425 ps (3.21 ps before), ε from the fit 0.151, common mode 1.180 V at the end, power 84.6 mW, 5.6 s of CPU a simulated ns | the slow approach was the PFD's dead zone; the loop now settles at its own ε | the other corners and references in the README's loop table |

## 4. Charge pump match (pump_qmatch)

| attempt | change | qmatch, worst over vctrl (tt / slow / fast) | run |
|---|---|---|---|
| 1 | first cut: identical level shifters and drivers, switch gates crossing near mid-rail, 0.3 ns stretch | 15.1 / 1.2 / 11.4 % (at vctrl 1.2 V only) | cp, tt, slow, fast |
| 2 | drivers that differ by polarity: the PMOS pair crosses low, the NMOS pair high; DN's last stage a buffer so both widths follow the same edges | 3.4 / 6.1 / 13.5 % (0.25 % at tt, 1.2 V) | cp, tt, slow, fast |

## 5. PFD blind window (pfd_blind)

| attempt | change | blind window (tt / fast) | run |
|---|---|---|---|
| 1 | reset through three gates | overlap 170 to 200 ps, over budget | pfd, tt and slow |
| 2 | one reset gate straight from the cells' internal nodes | 423 / 308 ps, over 300 ps; no figure at slow | pfd, tt, fast |
| 3 | a three-transistor stack clearing the cell node directly | 149 ps overlap at tt but 208 ps at slow, worse; reverted | pfd, tt, slow |

## 6. Second build: differential control, CML sampler and the loop's start

Runs below are `signoff sim build/dev/NAME.toml BENCH --corner C` on a private copy of signoff/leodll.toml with
the same bench entries, or scratch copies of a generated deck run with `ngspice -b`; none of the scratch decks
are kept.

### 6.1 Bias block

| failure | cause | fix | run |
|---|---|---|---|
| From a supply ramp the outputs took 2.8, 3.5 and 2.3 µs to come within 1 % (tt, slow, fast) | one-section 150 kΩ, 4 pF filters on every output and a bias line charged with 10 µA | each preset filter split into two sections of 75 kΩ and 2 pF (same area) | bias, slow, scratch waveforms |
| Bypass switches across the filter resistors made the bandgap ring (vbg 0.95 to 1.30 V) and left the filter capacitors at wrong values | 16 pF switched onto the string | removed | bias, slow |
| The DC point converged only through ngspice's transient fallback, and at fast 125 °C not at all | a boot timer (a current copy charging a capacitor) that had been added to speed the start | the timer and the boost it switched removed; the start time did not change (1.97 µs at tt against 1.99 µs) | bias, tt, slow, fast; `.op` at nine corner and temperature points |
| fast −40 °C needed the transient fallback once the timer was gone | start-up pull-up of about 2 µA too weak | MS1 l=3u (8 µA); 27 corner, temperature and supply points then converge by gmin stepping | scratch `.op` sweep |
| Preset supply rejection 0.6 to 1.8 dB worse without the timer | the timer's device had acted as a capacitor on cb | 10 fF cap_cmim on cb, vbn decoupling 6.5 pF | bias `.ac`, tt, slow, fast |
| vcm and vpre_hi are 22 and 27 mV high at slow, 125 °C | the bandgap is untrimmed (1.8 % high) | none: the rows hold each level to 2.5 %, which moves V_min and V_max of vc by about 7 mV | bias, slow |

### 6.2 Charge pump (differential)

| failure | cause | fix | run |
|---|---|---|---|
| UP delivered 1.7 fC where 78 fC was due | a 1 µm NOR drove the switch gate, too slow for a 127 ps pulse | NAND and skewed inverter chain sized for its load | scratch cp deck, tt |
| The off switch never turned off | 0.6 µm pull-down in the skewed inverter | 1.5 µm and a wider NAND | scratch cp deck, tt |
| qmatch ±6 % without cascodes | the current split while both switches conduct followed the drain voltage | hv cascodes over the lv switches | cp, tt |
| A cascoded switch returned about 80 fC slowly after each pulse | the idle cascode's source floated up | a 2-unit keep-alive on each cascode; qmatch 0.80 % at tt | scratch cp deck, tt |
| The common mode moved 41 to 46 mV while presetting | two single-ended preset followers slewed unequally | one differential transconductor | scratch cp deck, tt |
| Pass gates could not pass 1.0 V | body effect with the well at vdd | wells on the target node | scratch cp deck, tt |
| The DC point of the cp bench failed with the real bias block | gmin stepping on the bias block with the pump's mirrors | `.option rshunt=1e12` in the bench | scratch `.op`, tt |
| After release at vc = −0.3 V, vc drifted 0.7 to 1.2 mV/ns at tt: 4 to 6 µA from vcp to vcn, 6 to 10 ps of static phase error that no row caught | the first common-mode loop used standing sinks and cascoded sources of 400 µA a side, about 100 kΩ each | a common-mode loop with no standing sinks: the source gate diode carries 4·(I_a − I_b) + I_off, so the sources idle near 35 µA a side; the new row pump_leak reads 0.016, 0.090 and 0.006 µA (tt, slow, fast) against 0.6 µA | cp, tt, slow, fast |
| The first loop without standing sinks let the common mode reach 41 mV in an acquisition | g_m of only 1 to 1.5 mS a side | a resistor-loaded preamplifier (gain about 4) ahead of the pair and the 4× difference current: 2.2 mS a side at tt (DC sweep) | cp, tt |
| The common-mode loop oscillated near 50 MHz (71 mV) | the pair's 0.5 pF gate on 10 kΩ loads and a slow source-gate node | smaller pairs, 6 kΩ loads, 20u/1u sources under an 80u diode | scratch cp deck, tt |
| Presets landed 32 to 38 mV short of their level, so pump_preset never settled | DIBL in the preset transconductor, whose drains sat on vcp and vcn 0.4 V apart | one unity-gain amplifier a side with 1 µm hv pairs, one pair a level picked by its tail, and 2 kΩ drain resistors on the vpre_lo pairs: 0.5 to 0.8 mV | `.op` at tt and slow |
| Presets took 18 to 19.5 ns | the tail ran out of headroom under the vpre_lo pair | 80u/1u inputs and a 700 µA lv tail: 9.9, 14.8 and 6.8 ns (tt, slow, fast) | cp, three corners |
| The preset tails kicked icp by 36 mV at release | tails on the icp line | a local tail line with 1 pF | scratch cp deck, tt |
| Common-mode sources left on during a preset gave a 5 mV differential error | the sources fought the preset amplifiers | the sources held off while a preset is asserted | scratch cp deck, tt |
| pump_qmatch 1.06 % at fast | DIBL of the 0.5 µm sink cascodes | 320u/0.8u cascodes: 0.44, 0.27 and 0.60 % | cp, three corners |
| Releasing a preset pushes vpre_lo and vpre_hi up by about 35 mV and vcm by 17 mV for a few hundred ns | the channel charge of the preset pairs' inputs on the filtered bias lines | open: no row covers it yet | scratch cp deck, tt |
| The calibration fault reran the 11-minute cp bench at every corner | I_cal was measured in the long bench | the I_cal measure moved to its own bench (cpcal, operating points only, 11 s) | cpcal, tt, clean and with the fault patch (104.5 %) |

### 6.3 Sampler (CML)

| failure | cause | fix | run |
|---|---|---|---|
| Offset +16.5 ps at tt, rising data | 18 clock bases a side on one line made the clock edge at the latches slow, so the decision moved with latch gain; the master had a 3 kΩ load | latch and driver sizing | samp, tt |
| Offset −17 ps with the master at 1 kΩ | the same slow-clock sensitivity, about 34 ps for a third of load | the slaves on their own slow follower line, drivers 0.3 mA and 1 kΩ, master 0.2 mA and 1.5 kΩ: +2.5 and +3 ps | scratch bisection, tt |
| s1 disagreed with the master near the flip point at slow | the coupled clock line's level settles over the first cycles, and s1 lags the master by a cycle | the bench decides on the master's held bit after the sixth edge and checks the converter at both ends of the bracket | samp, slow |
| The slow-corner samp run passed 10 minutes | 22 transients of about 35 s | a single base-pair stand-in for each slow follower, a ±20 ps search in 8 steps a polarity | samp, slow |
| With samp_en low the block draws 3.8 mA at tt, not 2 mA | eight converter-input dummies kept on vbn so no buffer's load moves with samp_en | none: the row samp_idd_off holds 4 mA | sampload, tt |

### 6.4 Tap converter and PFD

| failure | cause | fix | run |
|---|---|---|---|
| Converter 172 and 221 ps at tt | a 30 fF bypass against the pair gate gave a slow RC tail, and a slow output stage | 120 fF bypass, a two-inverter output | c2c, tt, slow, fast |
| Doubling the comparator tail made the rising edge slower (361 ps at slow) | the rising edge was mirror-limited | pair swapped so that the rising output comes from the direct pull-down: 127 and 186 ps, then the mirror resized; 114, 147 and 91 ps (tt, slow, fast) | c2c, three corners |
| pfd_acq had no figure at slow | the fbseen latch's 0.3 µm input gate took 170 ps, so the dn cell missed the ref edge 0.4 ns after fb | 1 µm devices: +1.66 ns | pfd, slow |
| The skew read −1.75 ps at slow | a bench fault: fb started one period after ref while the converters' level shift settles with about 0.7 ns | both sources start together: −0.41 ps | pfd, slow |
| Blind time 371 ps (tt) and 532 ps (slow) against 300 ps | re-arming: a_up takes 87 ps to charge once the reset falls | open: pfd_blind in signoff/pending | pfd, tt, slow, fast |
| win turns off at 48 ps at tt, over 40 ps, and the window flop's output sits mid-level at slow | the flop samples bothn while it is still falling; a stronger qi stage only moved the problem | open: pfd_window_high in signoff/pending | pfd, three corners |
| Path skew with mismatch: σ 11.9 ps at tt (−34.5 to +37.1 ps against ±3 ps) | the converter alone has σ 4 to 7 ps and the detector adds about 5 ps | open: pfd_skew_mismatch in signoff/pending | c2c, tt, `--samples 20` |

### 6.5 Line, receiver, divider and reference detector benches

| failure | cause | fix | run |
|---|---|---|---|
| One line run took 7.5 minutes at tt | each of 26 transients solved its own operating point (about 10 s each) | one transient with PWL band and vc | line, tt: 4.0 minutes |
| Settling errors up to 6 ps between sweep points | the followers on vcp and vcn slew slowly after a band change and a 0.8 V step | four-cycle slots and alternating sweep direction | line, tt |
| fast, 125 °C: "timestep too small" at the receiver's input pair (the case of T5) | not found; it appears only with the real combiner on the taps | a 10 ps maximum step | line, fast, 125 °C; tt and slow, 125 °C |
| rxidle part 1 stalled at slow, 125 °C at 100 ps steps | the same | 10 ps steps over 400 ns | rxidle, slow |
| ref_ok took 24.9 ns to return, against 20 ns | each kick took only about 0.2 V off the 2 pF | 12 µm discharge nmos, 150 fF coupling capacitor: 10.5 ns | rxidle, tt |
| Every divider latch started at its metastable balance in the DC point | an exactly symmetric latch with a static clock | the qn load 20 % longer than qp (30 mV at balance); 15 % and 25 % still left a latch near balance in some runs, 17.5 to 22.5 % never did | div, tt, slow, fast; scratch `.op` |
| The line run at fast, −40 °C did not finish in 8 minutes (481 s of CPU) | the default sparse solver orders the cold matrix with 3.8 times the fill-in, so each factorization costs 2.5 times as much; the time steps were normal (76 % at the 10 ps maximum); cold runs also take 1.4 times the Newton iterations in the delay cells, not traced to one device | KLU in the line bench: 290 to 402 s at all six points, figures unchanged to the printed digits | line, every corner at −40 and 125 °C, with `.option acct` on the first two points |
| With the divider's built-in latch offsets, the rxidle bench's DC point fails gmin and source stepping at slow and fast ("Transient op failed"); at tt it holds: 0 edges, ref_ok 8.1e-8 V, drop after 137.6 ns, return in 13.6 ns | not found; the same bench converged at every corner with the symmetric divider, and the divider's own bench converges at every corner with the offsets | 1 Tohm shunts and a gmin of 1e-11 in the deck did not help at fast | `.ci/run` on a clean clone (rxidle at tt, slow, fast), then rxidle at fast with the options |
| The same, second look (this session): KLU with 1 TΩ shunts converged at fast and failed at slow; 1 TΩ shunts alone converged in part 1 at slow and failed in part 2 | the deck solved three DC points, one a part, and parts 2 and 3 with both pins at −0.4 V (the pulse's first level); of seven settings tried on `.op` decks of both DC states at tt, slow and fast (KLU; 1 TΩ shunts; both; both with a gmin of 1e-11, 1e-10 or 1e-13; KLU with a gmin of 1e-11; the default), no setting converged in every case both in `.op` and in the transient's own DC point | one DC point, with both pins at the common mode, and the three parts in one 875 ns transient on a piecewise-linear schedule a side (set by `alter @vrefp[pwl]`); the reference now returns after a stop that follows a run, 350 ns later; KLU, 1 TΩ shunts and a gmin of 1e-11 kept: all six rxidle rows met at tt, slow and fast (ref_loss 136.6 / 167.9 / 108.5 ns, ref_return 4.7 / 5.3 / 4.3 ns) | `signoff sim signoff/leodll.toml rxidle --corner C` at tt, slow and fast |

### 6.6 Whole loop: DC point and start

| failure | cause | fix | run |
|---|---|---|---|
| The DC point of bias, rx, line, combiner and divider passed only by true gmin stepping, and failed once the converters, PFD or refdet were added | the combiner's cascode bases tied straight to vdd | the cascode bases through 375 Ω (under 1 mV of base-current drop): dynamic gmin stepping then converges with every block | scratch `.op` decks, tt, adding one block at a time |
| An open run stopped 0.6 ns after the third reference edge, "timestep too small" at xbias.vrf | not found | KLU, and a 10 ps maximum step | loop bench's open run, tt |
| The DC point failed with the loop capacitors started at vc = −0.4 and −0.2 V, and converged at 0 and +0.2 V; with the pump under rework it failed even at 0 | gmin stepping from zero on the whole loop is sensitive to small changes; the bias block's bandgap is where it first fails | the bench solves the bias block alone first and passes its operating point as .nodeset (the four string taps that touch only rppd are left out, since KLU refuses a .nodeset there), with 1 TΩ shunts and a gmin of 1e-11; either half alone still failed on one deck, both together converged on every deck tried | scratch copies of the open and closed runs, tt |
| A .nodeset of a whole converged open run's operating point was tried first | it made the next open run's DC point take 3.5 minutes (true gmin stepping) and did not rescue the closed run | dropped for the bias block's own point | loop bench, tt |

## 7. Logic (logic_bench)

The logic's bench (`bash tb/run_logic.sh`, 102 cases around the first-cut model with tt parameters) first
ended at 18 failed checks of 338. The second pass left 2 of 361, and the band centring below closed those.

| failure | cause | fix | run |
|---|---|---|---|
| vc ran to several volts in six cases (reference stop in lock, a 50 MHz reference, steps out of the band) | the model's pump had no compliance, and with a stopped reference `up` stays high for the refdet time base; the trim and acquire limits (200 and 400 cycles) outlasted a whole V_min to V_max ramp | vcp and vcn clamp at 0.9 V in the model (an estimate from the sink cascode gate, not a simulated figure); span limits 72 and 93, approach 40, acquire timeout 64 cycles | logic bench, all cases |
| lock came back for a few ns after a reference returned | the ref_ok synchroniser still held the old high | the synchroniser clears at once when ref_ok falls | logic bench, reference stop and 50 MHz cases |
| the trim retried forever when the back-off reached zero | one approach cycle still ran and overshot the start tap | a start that close to V_min ramps on I_cal alone | logic bench, band-edge and trim cases |
| the bench's 4-of-8 monitor disagreed with ctrl after a phase jump | `$countones` in Icarus returned wrong counts there | the monitor counts bit by bit | logic bench, phase jumps |
| After a 1 GHz to 900 MHz step in acquire or in lock, the loop stays locked in band 0 (2 checks) | the search keeps the highest band whose V_mid delay is under T, so 1 GHz sat 79 ps under band 0's V_max end. With vc at the rail the line is 13.5 ps short of the new T, inside the 25 ps window, so `win` stays true. The sampler is off in lock | the end checks now also vote on tap 7 at V_max: where V_max is less than T/7 past T, the band above is tried once and kept if its V_min end is more than T/9 short of T (tap 9 early). 1 GHz now locks in band 1, and 900 MHz stays inside it. The bench's search model has the same rule | logic bench, all cases: 361 of 361 checks pass |
| A reference that moves past the band's V_max end by less than the window after lock holds lock at the rail (open) | nothing in the design senses vc, and `win` only sees an error under 25 ps | open: a vc window comparator that sends ctrl back to the search. The centring above leaves at least T/7 of room in most bands, so only a step or drift that large reaches it. Listed under logic_ctrl in signoff/pending | found by reading the step cases; no bench case drives it yet |


## 8. Loop gain of the transistor loop (loop_eps, pfd_gain)

The loop bench fits the transistor loop's own gain to its settling. In the clean-clone CI of 5d6b060 it gave
0.151 and 0.135 at tt, 0.082 and 0.120 at slow and 0.204 and 0.207 at fast (1 GHz and 750 MHz), against
0.061 to 0.064 from I_CP·K_d/C_f with the bench's trim. The fit also takes in the start, whose first
comparison is stretched by the arm rule, so the settling after it was read cycle by cycle. A scratch copy of
that run's tt, 1 GHz deck (the first 39 cycles, saving up, dn, the converter outputs and vc) was split into
the loop's links, 5 to 10 ps from lock:

| link | designed | measured in the closed loop |
|---|---|---|
| converter outputs against the taps | 1 | 1.00 |
| up minus dn width against the phase | 1 | 1.44 to 1.48 |
| vc a cycle against I_CP·(width difference)/C_f | 1 | 1.06 |
| line delay a cycle against vc (K_d) | 0.483 ns/V (the bench's three open runs) | 0.55 to 0.58 ns/V |

Together they give a loop gain of about 0.11, which is what the settling shows from 2 to 6 ps (the error's
distance to its final value falls by 0.885 a cycle). The detector is the largest part. The pfdgain bench
(PFD and pump on the loop capacitors, fb 4 ps early and late) gives a detector gain of 1.29 at tt, 1.51 at
slow and 1.32 at fast against the phase at the CML inputs, over the 0.8 to 1.25 that keeps the trimmed
loop inside 0.04 to 0.1. Both rows are in signoff/pending. The line's gain from three open runs is 17 %
under the local slope, so the model's fit uses five points a band. The detector is open.

At a 10 ps step the pfdgain bench read the 4 ps lead at the converter outputs as 3.43 ps; at 1 ps it reads
4.00 ps and the gain as 1.51 at tt (1.55 at slow and 1.48 at fast in runs of the same deck by hand), so the
bench now runs at 1 ps. Probed at 1 ps, the b nodes discharge with a long tail and the outputs, under the
pump's load, are still rising (about 1.0 V) when the reset comes. The output that rose first falls from a
higher level and crosses 0.6 V later, which is about 80 % of the excess; the fbseen foot only makes the two
directions differ. In scratch copies, output inverters of 3.6 µm, a doubled stack and a shorter reset loop
gave 1.13 at all three corners (0.97, 1.10 and 0.98 on the bench at 10 ps) with the other detector rows no
worse at tt, but the detector then draws 386 µA against its 0.3 mA share, and the change is not merged.
The loop bench's own 10 ps step may read its comparisons the same way; that is not checked yet.

## 9. Model (variance_factors, model bench)

| failure | cause | fix | run |
|---|---|---|---|
| factors.err_pct 73.8 % (PFD/CP +73.8 % and reference −39.8 % at ε = 0.5) | the line model took every tap's delay from vc at the reference edge, so each correction reached the line one cycle late | cells 1 to 9 read vc half a cell after the tap 0 edge, as the circuit does; the logic bench's checks are unchanged (361 of 361), and the trim code moved by one in five of its cases | `signoff sim` of the factors bench at tt, before and after: 73.8 % and 2.04 % |
| the PFD/CP variance at tap 8 is 24.7 % over ε/(2−ε) at ε = 0.1 with the lead cell on vc | the lead cell before tap 0 sits on vc, which the seed's line does not have, so tap 0 itself moves with each correction | none in the design; the factors bench holds the lead cell at its lock delay so that tap 0 is the seed's line input, and says so; the jitter figure runs the real topology | factors bench, lead cell released, ε = 0.1 and 0.5 |
| the model bench's first tt run stopped reading a DC sweep | the sweep's data file starts with a v-sweep column, which the loop bench's reader rejects | the fit has its own sweep reader | model bench at tt, first run |
| the first fast run found no pump rail | the sink still held 90 % of its current at the sweep's end (vc 1.9 V) | the sweep goes on to pins at 0.05 V | model bench at fast, second run |
| rx noise at slow: the DC sweep stopped ("timestep too small", xbias.xq1) | 50 iterations a point were too few, and KLU, which converges, breaks .noise | itl2=500 for that sweep only (it made the combiner's sweep five times slower) | model bench's noise part at slow |
| the cell's jitter read 396 fs at tt, the PFD's 303 fs | the kicks were used as bare samples of the sensitivity, folding high-frequency noise into the integral | each sample is held over its interval: 299 and 124 fs | noise part at tt |
| crossing times of CMOS edges wandered by ±20 fs at a 5 ps step | linear interpolation | a cubic through four samples | noise part, converter and PFD kicks |
| a converter kick seemed to move its edge by 1 ps | the coupling capacitors settle over about 8 cycles | 10 warm-up cycles, and a reference edge more than 50 fs off its period raises | noise part, converter |

## 10. Mismatch rows

Each row below ran with 20 fixed-seed mismatch samples at tt (`signoff sim` of its bench with `--samples 20`).
None is mended yet; all are listed in signoff/pending.

| row | figure | cause |
|---|---|---|
| tap_step1_sigma to tap_step8_sigma (tapstep) | sigma 1.95 to 3.32 ps against 1.0 ps | the kit draws a 10 % sigma on each npn13G2 instance's area whatever its Nx; the cells' fast and slow pairs and pre-buffers are single instances (HBT mismatch alone about 2.5 ps, the MOS gate followers about 0.8 ps, R and C about 0.5 ps) |
| and0_skew_mismatch to and3_skew_mismatch (andmis) | sigma 2.1 to 2.6 ps, about ±7 ps at 3 sigma, against ±3 ps | HBT area mismatch, then the 1 × 2.6 µm rppd loads |
| pump_sink_match_*_mismatch (cpmatch) | −1.17 to +1.05 % at 3 sigma against ±1 % | the sinks' Vt and the kit's flat 3 nm length sigma |
| pump_source_match_mismatch (cpmatch) | −2.30 to +1.81 % at 3 sigma against ±1 % | XSPP/XSPN are 20/1 µm and the length sigma alone gives 1.27 % at 3 sigma |

## 11. Converter and detector resize (pfd_overlap, pfd_window_high, pfd_gain, pfd_blind, pfd_skew_mismatch)

The detector keeps its topology with a doubled stack, wider b pull-ups, output inverters of 3 µm and 2.5 µm,
wider reset pmos and lighter loads on b (fbseen input, its dummy and the qi copies). The converter's two sinks
became one two-unit sink under a resistor bridge, with a twice larger output inverter. Figures are from
`signoff sim` of the pfd, pfdgain and c2c benches on copies of the circuits, before and after:

| row | tt | slow | fast |
|---|---|---|---|
| pfd_overlap (≤ 150 ps) | 135 → 105.5 | 186 → 145.3 | 98 → 77.7 |
| pfd_window_high (≤ 40 ps) | 53.5 → 28.5 | 78.5 → 35.5 | 37.9 → 21.5 |
| pfd_gain at a 1 ps step (0.8 to 1.25) | 1.51 → 1.22 | 1.55 → 1.24 | 1.48 → 1.21 |
| pfd_blind (≤ 300 ps) | 387 → 355 | bench failed → 503 | 299 → 256 |
| pfd_skew_mismatch (±3 ps, 3 sigma) | ±36 → ±23 | ±55 → ±29 | ±25 → ±19 |
| c2c_delay (≤ 150 ps) | 114 → 106 | 147 → 137 | 91 → 83 |

The whole loop at tt, 1 GHz with both changes (loop bench on the copies) gave spe_ps 0.155, loop.eps 0.104 and
84.85 mW.

| attempt | change | result |
|---|---|---|
| converter, AC-coupled pair gates | coupling capacitors | rise 78 ps but fall 177 ps; 50 ns to settle from DC; dropped |
| converter, resistor bridge with one sink | bridge, one two-unit sink | front-end skew sigma 6.8 → 1.0 ps, converters 8.1 → 5.7 ps; kept |
| converter, inverter on the shifted tap | single-ended | 14.2 ps: ±140 mV can't drive an inverter fast; dropped |
| converter, npn pair and diode shift | bipolar front end | 4.7 to 5.1 ps but a fall of 164 to 178 ps and 0.9 mA; dropped |
| converter, output inverter 2.8/7.2 µm | sizes | 4.6 ps; kept. The total with the old detector was still ±34 ps: the detector dominated |
| detector, stack ×2 alone | sizes | overlap 217.5 ps at slow, worse |
| detector, output nmos 3 µm, b pull-up 6 µm | sizes | 118.8 ps but up peaks at 0.97 V (runt); dropped |
| detector, qi copies 0.6 to 0.8 µm | sizes | window at fast 19.1 to 26.2 ps, at slow 29.5 to 45.7 ps; 0.7 µm kept |
| detector, wider reset pull-downs and re-arm pmos | sizes | blind 473 ps at slow but overlap 160 to 169 ps; dropped |
| blind bench | the bisection's lower bracket put a ref edge still high when the start foot opened, so dn fired at once and the next fb edge read as taken (9999 at slow) | arm rises 10 ps after that ref edge, and a dn pulse before the next ref counts as not taken |

A separate resize in scratch copies (output inverters of 3.6 µm, a doubled stack, a shorter reset loop)
reached a gain of 1.13 at every corner but drew 386 µA against the detector's 0.3 mA share. The merged
resize's own detector current was not measured alone; the c2c bench's 1.2 V current (two converters, the
detector and the bench's gates) went from 1.04 to 1.21 mA at tt.

## 12. Model against transistors (model_agreement)

The step bench (`signoff sim benches/sweeps.toml step --corner C`, here from a copy of the configuration with
the same bench) fits the model at the corner, runs it and the whole transistor loop at 1 GHz with a 20 ps
reference phase step after 40 settling cycles, and compares the two normalized error sequences over 3/ε
cycles.

| run | figure | cause |
|---|---|---|
| tt, the detector before its resize | 13.15 % | the transistor loop's first correction is 0.188 of the step against the model's 0.057 |
| tt, resized detector | 14.64 % (met) | as below |
| slow, resized detector | 24.24 % (missed) | the model's detector is ideal, while the transistor detector's pulse-width gain is 1.21 to 1.24, so the transistor error decays faster |
| fast, resized detector | 22.47 % (missed) | as at slow |

The fix is to fit the detector's gain (the pfdgain bench's deck) into the model's PFD; it is not done yet.

## 13. Sign-off runs of this release

| run | result | cause | fix |
|---|---|---|---|
| `.ci/run` on a clean clone of 208f072 (stopped once this had shown, to make way for the run of 842e9b1) | the loop bench at slow, 1 GHz failed again | the start run at trim 9 found no DC point with any of the five solver settings ("Dynamic gmin stepping failed", then a singular matrix in the bias block), though the same run converged in the CI of f4e2270; between the two, the pump sinks became 4 µm long and the detector got its re-arm pmos. On copies of the deck the transient's initial point with vcp and vcn held by .ic fails, also with the old pump sinks put back. (This entry first said that a plain op of the same deck converges; a later check found that it does not, so that half of the diagnosis was wrong.) | mended by the start state of section 19 |
| `.ci/run` on a clean clone of 732ddd0 | SIGNOFF FAIL, 58 of 85 spec items, faults 3 of 3 (the calibration-mirror fault caught on eps_low), 68 minutes, of which 19 were the faults | the loop bench at slow, 1 GHz, with its trim now from the calibration leg (code 14), found no DC point for its start run with any of the five solver settings, so the loop rows there gave no value | the loop bench's trim was put back on the nominal I_CP and C_f (section 15), which did not mend it: see the next row |
| `.ci/run` on a clean clone of 2df5687 | SIGNOFF FAIL, 49 of 85 spec items, faults 3 of 3, 48 minutes | the rxidle bench lost its DC point at slow ("Transient op failed, timestep too small") after the converter's resize, and four pump mismatch rows were not matched by their pending keys (a key ran into its reason with no space) | the rxidle rows are listed in signoff/pending as a regression at slow, not mended; the keys are mended. loop_eps had no reference and printed nothing; it now runs at the loop bench's two references |

## 14. Detector re-arm, the rxidle DC point at slow and the converter skew

The rxidle bench's DC point at slow was a solver failure, not a missing point. A `dc temp 27 125` sweep of the
slow deck tracks the point smoothly, and the bridged sink of the converter stays active there (Vce 0.21 V).
With only the converter's output nmos changed from 2.6 to 3.2 µm, the operating point failed at 2.8 to 2.9 µm
and converged elsewhere. The deck now starts the bridge node at its own tt value (0.466 V) by .nodeset, and
the solution at slow is unchanged (0.41369 V). The six rxidle rows are met at tt, slow and fast
(`signoff sim` of the rxidle bench on a copy of the configuration, each corner): ref_loss 136.5, 167.8 and
108.5 ns, ref_return 4.64, 5.20 and 4.31 ns.

At slow, re-arming took 239 ps after b rose: 70 ps for r to fall, then 169 ps for a to rise through two
pmos in series. Each cell now clears b with its own pmos from the inverted reset, and a is pulled low only
while r and the cell's clock are both high. The table gives the attempts at slow (pfd bench on copies):

| attempt | pfd_blind (ps) | pfd_overlap (ps) | other |
|---|---|---|---|
| re-arm gated by a NAND | about 30 to 40 better | | dropped |
| direct reset, first cut | 310 | 166.5 | window 48.8 ps |
| d4 | 305.5 | 141.0 | |
| d5 | 303.2 | 150.6 | |
| d7 | 273.8 | 141.5 | gain 1.26 |
| h1 | 296.4 | 148.9 | gain 1.224 |
| h2 (merged) | 273.8 | 146.6 | window 25.4 ps, gain 1.242 |

With h2 the pfd and pfdgain benches give, at tt, slow and fast: pfd_blind 201.3, 273.8 and 144.6 ps;
pfd_overlap 106.7, 146.6 and 79.0 ps; pfd_gain 1.222, 1.242 and 1.210; c2c_delay 111.1, 143.9 and 87.5 ps
(the new clock-foot nmos loads the converter). The margins at slow are thin (overlap 3.4 ps, gain 0.008).

pfd_skew_mismatch stays missed. With one kit group drawn at a time on the 20 tt samples, the MOS group alone
gives a sigma of 5.5 ps, the HBT and resistor groups 1.3 ps each. Attempts on the converter (c2c bench, 20
samples, tt):

| attempt | sigma (ps) | delay (ps) | result |
|---|---|---|---|
| as built | 7.70 (−22.8 to +23.4 at 3 sigma) | 111.1 | |
| pair 8 µm, mirror 8/12 µm | 8.10 | 129.6 | worse |
| tail resistor 8 µm long | 7.49 | 100.0 | |
| the same with output inverter 4.2/10.8 µm | 7.38 | 103.7 | |
| nmos preamplifier 8/0.13 µm, 1 kΩ loads, 600 µA | 4.90 (−12.0 to +17.4) | 119.0; 153.2 at slow | c2c_delay missed at slow and 0.43 mA more a converter; not merged |

## 15. Loop gain after trim (loop_eps)

The loop bench used to pick its trim from the design's nominal I_CP and C_f. It now trims as the logic does:
an open run with the calibration leg on (code 8, arm low) gives the line's growth a cycle, so
eps(8) = K·K_d·(dvc/dt) with K = 144, and the code nearest 0.063 follows from I_CP growing as 8 + code. The
transistor loop settles faster than that eps says. Read cycle by cycle at tt, 1 GHz (the closed run of the
detector's resize, trim 8), vc moved 1.56 to 1.63 × 10^8 V a second of phase error, against
I_CP/C_f = 1.12 × 10^8 from the calibration leg, and the line moved 0.51 to 0.55 ns/V against 0.483 from the
bench's three open runs. The step bench's own fits name the parts: the detector and pump give 1.11 to 1.14
times the charge of I_CP for a phase error, and the line remembers a lengthened phase (an edge after a phase
20 ps longer comes 0.15 ps/ps later at tt and 0.21 to 0.22 at slow and fast). The first comparison after arm
also moves vc by a fixed 19.5 mV at tt (33 mV at slow) whatever the start error, and the fit takes it in.
The runs below are the loop bench at one corner and reference each (`signoff sim` of the loop bench, before
the detector's re-arm change):

| attempt | run | trim | eps(8) from the calibration | fitted loop.eps |
|---|---|---|---|---|
| 1, nominal trim | clean-clone CI of f4e2270, tt, 1 GHz | 8 | 0.054 | 0.104 (missed) |
| 2, trim as the logic's | tt, 1 GHz | 11 | 0.054 | 0.1365 (missed) |
| 3, trim aimed at the loop's own gain (eps(8) times 1.65) | tt, 1 GHz | 3 | 0.054 | 0.0641 |
| 3 | fast, 1 GHz | 0 | 0.0825 | 0.0767 |
| 3 | fast, 750 MHz | 0 | 0.0962 | 0.0861 |
| 3 | slow, 750 MHz | 5 | 0.0460 | 0.0654 |

Attempt 3 meets loop_eps at the four points, but the specification's eps (I_CP·K_d/C_f at lock after trim)
then falls to about 0.038, under eps_low, so it is not kept. Attempt 2 went into the clean-clone CI of
732ddd0 (with this release's detector and pump): the fitted loop gain was 0.1686 and 0.1544 at tt, 0.1489 and
0.1464 at fast and 0.1912 at slow, 750 MHz (1 GHz and 750 MHz, trims 11, 7, 5, 3 and 14), so the ratio grows
with the pump current. At slow, 1 GHz the bench chose trim 14, and the open run at the start point found no
DC point with any of its five solver settings, so the bench failed and the run ended SIGNOFF FAIL. The bench
was put back on the nominal trim of attempt 1 for that reason, but the clean-clone run of 208f072 lost the same
DC point at trim 9, so the trim was not the cause (section 13). Which trim the bench should use is open, and
loop_eps stays in signoff/pending. The fitted loop gain over the calibration's eps was 1.39 at slow, 1.93 at tt
and 1.88 to 1.95 at fast in the CI of f4e2270 (open calibration runs at each corner's band against that run's
fitted gains). Both can sit inside 0.04 to 0.1 only if the specification's eps is aimed near 0.045 (0.04 plus
the trim's resolution of about 10 %), where a ratio of 1.95 gives a loop gain of 0.088; that aim is not tried
yet. The lasting fix is a smaller ratio: a detector gain nearer one, a line with less memory, or a smaller kick
at arm.

## 16. Combiner and ripple bench cost

The comb bench was to come down to about 6 s of CPU a run, so that its 252 runs (240 of them mismatch
samples) fit in CI. It did not. The kit header's parse costs about 1.4 s, the DC point 900 to 1150
gmin-stepping iterations on 6943 equations (plain Newton never converges, even for the receiver alone), and
the transient about 825 iterations a ns at a 5 ps step. The first clean cycle is the third edge, which ends
at 3.5 ns at 1 GHz. The deck now solves its DC point at a tabled start vc, uses the second edge as a probe and
takes one Newton step only when that edge is more than 0.3 ps off: 20 % fewer iterations at tt and 51 % at
slow, with the figures within 0.08 % of duty and 0.4 ps of spread of the old deck (the old deck left the line
up to 0.39 ps long). KLU found no DC point for 9 of 40 slow mismatch samples, and the sparse solver found all
40. The comb rows cost about 120 to 150 CPU minutes and the ripple row 50 to 60, so both stay make targets.

A third attempt at the cost ran on a branch in this session. The comb bench's taps were loaded by the
sampler's input buffers alone, without the stand-ins behind them (the branch's note of a 0.04 ps move was wrong: see section 22), which
took a mismatch run at tt, 1 GHz, −8 ps from 27.6 to 17.5 s of analysis time with the same rows (duty 48.27 %,
duty_mismatch 42.40 % low end, comb_supply 6.82 mA; `signoff sim signoff/leodll.toml comb --corner tt -j 2` on
the branch, against the same run of benches/sweeps.toml). The ripple bench, measured over 0.2 to 0.8 of a ripple
period, took 214 to 241 s a run at tt against 319 to 340 s (0.92 and 0.50 ps at 1 GHz and 750 MHz, against
0.94 and 0.53 ps). A check that failed a run whose extreme period sat at the window's edge forced the 750 MHz
figure to 999 ps, because the response there is nearly flat, and it was taken out; the deck without it was not
rerun. Neither the fast corner nor slow at 750 MHz ran, a comb run stayed near 17 s of CPU under load (about 95
CPU minutes for the two benches against the 129 left in CI's budget), and the comb bench's start-vc table
needs deriving again for the lighter loads (the line starts 0.6 to 1.1 ps longer at tt, so every run takes one
correction). Neither bench entered signoff/leodll.toml in this session.

## 17. Mismatch rows, second attempts

The kit's mismatch was first checked on single devices (DC point, 150 tt mismatch instances each): an
npn13G2's collector current varies by 9.4 % sigma at Nx = 1, 11.1 % at Nx = 4 and 10.8 % at m = 4, and by
5.0 % for four separate Nx = 1 instances, so only separate instances average. rppd mismatch scales with area
and with m. The hv pmos length draw is one per instance whatever m or ng (0.446 % at 20/1 µm, 0.352 % at
m = 4, 0.229 % for four separate instances). With one kit group drawn at a time, the tap step's sigma comes
from the pre-buffer pair (1.41 ps), the slow pair (1.08 ps), the fast pair (0.86 ps), the steering pair
(0.53 ps) and the loads (0.43 ps); the AND skew's from the followers (0.89 ps), the lower pairs (0.84 ps) and
the upper pairs (0.76 ps). The attempts ran on copies of the circuits (`signoff sim` of each bench at tt):

| row | attempt | figure | result |
|---|---|---|---|
| tap_step1..8_sigma | pairs split into 6, 4 and 4 unit instances, loads and MOS of 4 times the area, band capacitors trimmed | 0.89 to 1.45 ps | one row met; the steering pair of 80/0.9 µm lost the line bench's DC point at slow, 125 °C |
| tap_step1..8_sigma | 12, 6 and 8 units (55 HBTs a cell) | 0.93 to 1.26 ps | three rows met; not merged for its cost |
| tap_step1..8_sigma | the first split with the 40/0.45 µm steering pair and a 9.75 µm band capacitor | 1.00 to 1.53 ps | one row met (1.00 ps); range and overlap met at slow, 125 °C; the line bench's first DC point at vc = +0.4 V fails at tt (gmin and source stepping, singular in the lead cell), so not merged |
| and0..3_skew_mismatch | pairs and followers in four unit instances, loads of twice the area | nominal skew −6.5 to −12.7 ps | the split slows the gate's stages unequally; not merged |
| pump_sink_match_*_mismatch | sink unit 4/4 µm instead of 4/2 µm | −0.63 to +0.57 % at 3 sigma | met; merged, with pump_match 0.021 %, pump_qmatch 0.444 %, pump_ical −0.90 % and pump_cm 27.0 mV at tt |
| pump_source_match_mismatch | two 25/2.5 µm units a side | −0.70 to +0.76 % | met, but pump_cm 55.3 mV |
| pump_source_match_mismatch | two 5/2.5 µm units a side | −0.69 to +0.76 % | met, but pump_cm 36.2 mV |

The split cell costs 31 HBTs instead of 9, and the tapstep bench about 40 % more CPU a run; in the whole
loop it would add an estimated 1 to 3 s of CPU a simulated ns.


## 18. Crossings, second run

The crossings ran again on the tree with the detector's re-arm change (`make crossings`, recorded in "leodll
crossings"). The table gives each miss, what was tried, and where it stands.

| corner | miss | cause | change | result |
|---|---|---|---|---|
| fast_hot_low | the divider at 0.5 GHz stopped ("timestep too small" in the third stage's slave) | trap stalls in the npn13G2 model at ff, bcs, 125 °C and 2.375 V | a 5 ps step in the div bench | ratio 8 at every corner; the bench costs twice as much, so not merged until the main corners rerun |
| slow_rc_fast | bias_vcm 30.4 mV, bias_vpre_hi 36.9 mV | too much PTAT in the untrimmed reference: vcm rises 15 to 29 mV from −40 to 125 °C | XR2 of 62 µm | 22.1 and 27.2 mV; the tails move 0.5 % and vcm 6 mV at tt, so not merged until every block reruns |
| slow_cold | sampload had no DC point | found or lost by chance with samp_en low | KLU with gmin 1e-11 in the bench | merged; the bench's measures now fail on a lost edge or current instead of keeping the last run's values |
| slow_rc_fast | the c2c bench had no DC point | after the detector's re-arm change | gmin 1e-11 in the bench | merged; the same delays and skews at the main corners |
| slow_cold | c2c_delay 173.1 ps | the resistor tail carries about 55 % of its hot current at −40 °C | shift resistors 18 µm; with a 12 µm tail and a 6.5 µm mirror; a wider pair; a wider mirror | cold met at best (146.6 ps) but the fall at slow reached 156 to 185 ps; not mended |
| slow_cold | win never asserted | the window flop's slave does not capture at ss, −40 °C, 1.14 V | none | open; the pfd bench printed 0 for a window that never opened, which passed pfd_window_high, and now reads 0 or 9999 so that each side fails its own row |
| fast_hot_low | pfd_blind 9999, rxidle with no DC point | not traced | none | open |
| slow_rc_fast | pump_ical 10.16 % | the 4 µm pump sinks (6.04 % before) | none | open |

## 19. The loop's start state and its DC point (static_phase at slow, 1 GHz, start_dc, loop_dc_tries)

The loop bench started each run from a DC point with vc held by .ic on the loop capacitors and the presets
released, and the first solver setting failed at most points. Two causes were found, and each was mended in
the circuit or in the start state, not in the solver:

- div8's six latches had no reset. With the clock static at DC each latch is bistable, and a 20 % load skew
  only tilted the solver's choice. Every latch now has a reset transistor beside its clock pair, which takes the
  whole tail into qn while rst is high, with an always-off twin on qp for equal load. rst is a 2.5 V CMOS copy
  of the IP's reset pin rst_n (a 1.2 V inverter and a cross-coupled level shift), so it sits at vdd in reset,
  above every clock base. The skew stays, because the far-die-off rows were measured with it.
- vc was held against the common-mode loop. With the presets released and vcp and vcn held, the common-mode
  loop fights the held nodes. Every run now starts from the start state that the sequence has: pump held, one
  preset on (V_min, V_mid or V_max), arm low and the divider in reset, with no .ic. A closed run releases the
  preset and hold together, as the acquire step does from V_min, and the open runs read the line at the three
  presets.

With both changes, the start point is unique: every setting that converges finds the same vc, common mode and
latch states, the default solver finds it wherever it was tried (with and without .nodeset, at tt, slow and
fast, at trims 8 and 15), and a sweep of vdd from 2.625 to 2.2 V and back from the solved point (fast, 750 MHz,
V_mid) shows one smooth branch (vcm 1.186 to 1.190 V, vc 0). KLU, which the transient runs need for their speed
(an open run took 2.6 times as long on the default solver), is not so reliable. Its gmin and source stepping
stalled at some presets, trims and corners, and which points stalled moved with every setting tried:

| first setting | where it stalled |
|---|---|
| KLU with 1 TΩ shunts (the old first setting) | V_mid at fast, 750 MHz (source stepping in the bias core); with the bias block's point as .nodeset, V_min and V_max at tt (the sampler's idle converters); the step bench's transistor runs at slow (code 14) and fast (code 2) |
| KLU alone | no start point at trim 8 in 18, but the chord-trimmed closed run at slow, 1 GHz (code 15) |
| KLU with the bias block's point as .nodeset | five of seven start points at tt (trims 0 and 15), and the step bench's transistor run at tt |
| KLU with 1 GΩ shunts and the .nodeset | three start points at tt and slow |
| KLU with gminsteps=100, srcsteps=100, noopiter, or an optran ramp | the two tt points tried |
| KLU with 500 kΩ on each switched band-capacitor plate (the plates float while their bit is off) | the stall moved to the steering pmos and the pump's cascodes |
| KLU with a relative pivot tolerance of 0.1 (`pivrel=0.1`; KLU's own default is 0.001) | two points at every corner (slow: V_min and V_max at trim 0; the two that stalled before were solved) |
| KLU with full partial pivoting (`pivrel=1`) | seven points at tt (a NaN at the first iteration), four at fast, two at slow |
| the default solver for the DC point, handed to KLU as a .nodeset (or .ic) of every node it reaches | solved at slow (V_mid, trim 0), but KLU still needed its dynamic gmin stepping from that start: 137 to 139 s of CPU for the point, against 20 s for the default solver's own, so about two CPU minutes more on each of the loop bench's 54 runs |
| the same point handed over by .ic on every node and a transient from it (uic), with no DC solve in KLU | not possible: the models' internal nodes take no .ic, and KLU refuses an .ic on a node that touches only r3_cmc resistors |

The singular-matrix warnings come first at nodes with almost no DC conductance: the band-capacitor plates while
their switch is off, the idle converters' tails, and internal nodes of the PSP models. KLU in ngspice applies a
relative pivot tolerance only, with no absolute one, and the SuiteSparse tracker has a report of the same excess
of singular-matrix warnings during gmin stepping (SuiteSparse issue 301, which asks for an absolute pivot tolerance in KLU). The
bench therefore takes KLU from an all-zero guess first, as the start bench does, and falls back to the other
settings, the default solver last. start_dc and loop_dc_tries are listed where the first setting stalls.

The singular-matrix warnings at the stalled points name the same few nodes at every corner and reference: the
pump's sink line (xcp.vbs) and its bleed's internal source node, a PSP noise node (#NOI) of the first cell's
steering nmos and the internal node of its degeneration resistor, and, where the pivot tolerance was raised, a
band-capacitor plate and the converter's second stage. Most are internal nodes of the kit's models, which no
circuit change reaches, and the all-zero guess leaves every MOS off, so those nodes have almost no conductance
at the first iteration. With the four settings above (run by `signoff sim signoff/leodll.toml start --corner C
-j 2` at tt, slow and fast for the pivot tolerances, and on scratch copies of the slow start decks for the
hand-over), the attempts on this row number more than three. The row stays listed with its best figure, two
points at slow and none at tt and fast with KLU from an all-zero guess.

| run | result |
|---|---|
| start bench, before the solver change (`signoff sim signoff/leodll.toml start --corner fast --at fref=750e6`, and with the bias .nodeset at tt) | 1 failure at fast (V_mid), 2 at tt (V_min, V_max) |
| scratch copies of those decks, `ngspice -b`: KLU without shunts; the default solver | every point solved, the same vc, common mode and latch states |
| start bench after it, `signoff sim signoff/leodll.toml start --corner C -j 2` at tt, slow and fast | start.dc_failures 0 at all six points; vc within 13 mV of each preset, every divider latch 352 to 357 mV from balance, 28 to 52 s of CPU a point |
| loop bench, `signoff sim signoff/leodll.toml loop --corner C -j 2` at tt, slow and fast (nominal trim) | loop.dc_tries 1 at every point; static_phase 0.154 to 0.273 ps at tt and slow (0.273 ps at slow, 1 GHz, the point listed before) |

The loop's gain is now fitted from the first comparison within 30 ps of the final error, and never before the
third, so the slew from V_min and the first comparison's kick stay out of it. With the nominal trim, loop_eps
from these runs is 0.0861 and 0.0833 at tt, 0.0766 and 0.0684 at slow and 0.1235 and 0.1216 at fast (1 GHz
and 750 MHz). The bench now trims as the logic does, by the chord of an approach ramp across the logic's span,
at the logic's new aim of 0.058 for I_CP·K_d/C_f. In the clean-clone CI of be06412 loop_eps is then 0.0913 and
0.0903 at tt, 0.0979 and 0.0922 at slow and 0.0972 and 0.0861 at fast, inside 0.04 to 0.1 at every point, with
static_phase 0.027 to 0.245 ps. The margin at the top is thin (0.0979 at slow, 1 GHz, where the chord picks
code 15), because the transistor loop still settles about 1.5 times faster than I_CP·K_d/C_f says.

## 20. Merging the start state, the fit and the noise work

| failure | cause | fix | run |
|---|---|---|---|
| The model bench stopped in its noise sources at every corner ("tap 2 is not periodic by 4 ns") | the kick deck released the divider's new reset two reference cycles in, so the divider's first toggles fell inside the window checked for periodicity | the kick deck's divider leaves reset at once | model bench at tt, slow and fast, on the fit's branch before the mend |
| rxidle found no DC point at tt ("Transient op failed") | with the divider in reset its latches' upper emitters carry no current at DC, and KLU's gmin stepping stalled | the deck solves with the default solver, which finds the point at tt, slow and fast (rows as before) | `signoff sim signoff/leodll.toml rxidle --corner C` |
| The model bench's out-of-band row missed 4, 2 and 2 references at tt, slow and fast | its truth deck (the line bench's circuit) loaded the taps with an old stand-in of the sampler's buffers, while the fit's line deck had the real buffers, so the two lines differed by 17 to 26 ps at the union's fast end | the line bench, the truth deck and the fit's line deck all take the comb bench's tap loads (taploads.inc) | model bench at the three corners on the noise branch; line bench at tt and slow after the change: range and overlap still met |
| The model bench could not read its truth runs | the fit's decks now run in a folder each, and the truth code read them from the bench's folder | it reads them from their own folders | model bench at tt |
| The step bench stopped in its fit at slow (probe deck, no DC point) | KLU with 1 TΩ shunts stalled on the new tap loads | the fit's held line decks retry with the next solver settings, the default solver last, as the memory run did | step bench at slow |
| The model bench's noise sources found no DC point at slow (the free cell at 1 GHz, trim 13), with both KLU settings and then with the default solver, and broke their periodic check at fast (−57.8 fs) | the kick deck's divider sat in reset at its DC point, where the latches' upper emitters carry no current (singular at xdiv.xs3.sfp); released 30 ps in, its first toggles moved the line's edges from cycle to cycle | the kick deck runs the divider out of reset throughout, as before the reset was built, and the noise decks fall back to the default solver; the emitters' DC path in reset is listed (div8_reset_dc) | clean-clone CI of be06412 (model bench at slow and fast), then the model bench at slow and fast by `signoff sim` |
| The step bench stopped at tt: the model without its fitted terms railed vc | with no kick at the first comparison, the model's start, a full period off in its first pairing, never recovered; with the fitted kick it does | that model is a diagnostic beside the row: its failure is now reported and the bench goes on | step bench at tt: model_agreement 3.14 % |
| out_of_band missed 1 at tt and 1 at slow after the truth moved to transistors (clean-clone CI of be06412 at tt; the model bench at slow) | the sweep had gained references at the transistor union's edges; one at each corner, about 0.2 % past the union's end (1448.57 MHz at tt, 478.55 MHz at slow), locks unflagged with the line at its rail, the logic's known gap without a vc monitor (logic_ctrl, V7). The fit's band 7 at V_max also reads 6 ps longer than the settled truth at slow | the row keeps the reference set and grading it was met with (the model's own edge references against its own bands), and the transistor-union references are counted beside it (oob_errors_transistor); V5 stays open (review_V5) | model bench at slow, `signoff sim signoff/leodll.toml model --corner slow` |

## 21. Matching of the line and combiner, third attempt (duty_mismatch, period_spread_mismatch)

The plan's two rounds on copies left three things to try: the AND's systematic rise and fall difference
re-centred, the sampler's input buffers shared as tap buffers, and fewer stages in an edge's path. This
attempt took them in order of cost. Every figure below is the comb bench at slow, 1 GHz, −8 ps, with 20
fixed-seed mismatch samples (`signoff sim benches/sweeps.toml comb --corner slow --samples 20 --at fref=1e9
--at offset=-8e-12 -j 3`, on a branch with the change). Added instances change the draw of every later
instance, so no two variants see the same samples.

| variant | HBTs (line, comb, buffer) | duty, mean and 3σ | spread, mean + 3σ | CPU a run |
|---|---|---|---|---|
| this release | 267 | 47.8 ± 9.7 % | 31.5 ps | 17.3 s |
| A: the buffer's pair and sinks in unit instances, and a 245 kΩ bleed on each AND's complement output | 275 | 48.71 ± 8.99 % | 29.54 ps | 23.3 s |
| A2: A with the buffer's followers in unit instances too | 279 | 48.95 ± 8.91 % (19 samples) | 29.10 ps | 20.7 s |
| B: A2, the combiner driven by the sampler's input buffers (four units a side, 0.2 mA) | 339 | 48.51 ± 7.83 % | 30.85 ps | 26.6 s |
| B3: B with the buffers at 0.3 mA and 1 kΩ | 339 | 49.76 ± 8.18 % | 29.13 ps | 26.4 s |

The bleed moved the AND's systematic difference from −2.2 to about −0.5 ps and the nominal duty to 48.2 to
49.2 % at −8 ps and 51.5 to 51.9 % at +8 ps over the three corners. The buffer's split took its own share of
the high-time error from 2.0 to 0.87 ps, but the graded figure is the worst of four periods, and the AND (3.3
to 4.2 ps σ a pulse) and the first OR level (1.8 to 2.1 ps) act on each pulse alone, so the duty hardly moved.
The tap buffers of B and B3 brought the AND to 2.5 to 3.4 ps and the first OR level to 1.2 to 1.5 ps, but
their latency from tap to output (149 and 135 ps against a 124 ps tap step) breaks the comb bench's edge
pairing, and the spread did not move, because the line's tap steps (1.9 to 2.7 ps σ) set it. An OR tree of
fewer levels was not built: a two-level series gate gives only an AND or a multiplexer in 2.5 V CML, and a
one-level OR of four inputs needs a reference current (the upper pairs saturate) or a half-swing level
shift (half the edge slope).

A2 kept every block row it touches at tt, slow and fast (comb without samples, comb_and with and_skew at
most 1.45 ps, the line bench's range and overlap, comb 6.86 mA and buffer 2.98 mA at tt), but the whole loop
was not rerun on it in this session, so it is not in this release. Sample 18 of A2 started the comb bench's
ideal loop 19 ps long and its transient then ran to the end without pausing, so the bench reported no tap 8
edge; the bench's loop needs a guard for that case. With the plan's two rounds, this is the third recorded
attempt on these rows, and both stay listed. The next step is the line itself (its tap steps set the
spread) and a faster AND at the same swing.

## 22. The comb and ripple benches in CI, and the logic around lock

The fourth attempt at the two benches' cost finished them, and both now run in CI. Every tap is loaded by the
sampler's input buffer alone (benches/tapbuffers.inc). Against the full tap loads the comb bench printed tap
steps at most 0.10 ps apart at tt, 1 GHz, ±8 ps, nearly all of it the loop holding the line up to 0.11 ps
differently, and 0.01 ps apart at equal line delay; a scratch copy of the tapstep bench moved each step by
0.06 to 0.09 ps at the three corners. Section 16's 0.04 ps was wrong. The start table of both decks was
derived again from the bench's own lock at −8 and +8 ps, so all twelve nominal comb runs and all six ripple
runs end at edge 3 with no vc correction. The ripple bench takes its periods from 0.2 to 0.8 of the ripple
period. At slow, 1 GHz a whole period gave the same 3.54 ps with the same extreme periods.

| bench | runs | CPU a run | in all | run |
|---|---|---|---|---|
| comb | 252 | 16.3 s at tt, 18.3 s at slow, 20.1 s at fast (averages, parse included) | 76 CPU minutes | `signoff sim benches/sweeps.toml comb --corner C -j 4`, commit 50301ff |
| ripple | 6 | 182 to 253 s | 21 CPU minutes | `signoff sim benches/sweeps.toml ripple --corner C -j 2`, commit 06740ac |

The comb bench's lost pause (section 21) was found. A stop "when time = t" fires only within 3 ulps of t,
and the transient can reach the stop's breakpoint further off. At slow, 750 MHz, −8 ps, sample 8 the last
pause was missed by 5 ulps and the transient ran on to 21.5 ns (its figures were still right, because it was
the last pause). Both decks now pause on "time ge t" tied to a counter source of their own, and each pause is
checked to have stopped within 0.1 ps before and one step after its time, or the run's figures are forced to
fail. Sample 8 then stopped at its pause with identical figures.

duty_mismatch and period_spread_mismatch are unchanged by the lighter loads (38.08 to 59.15 % and 38.93 ps at
slow, the worst of the four conditions) and stay listed after the three recorded attempts of sections 10, 17
and 21.

The logic took the review's findings on misuse and on lock (V6 to V9, V13, and the logic's part of V14 and
V16). Two of its checks changed meaning. The forced-trim case now expects a calibration count before the
forced code, because a forced trim keeps its check. The model's per-cycle ε check runs only while `win` is
high, because after a reference step out of the band vc passes the line's clamp for the few cycles that the
4-of-8 rule needs to drop lock (ε 0.0000 at vc 0.489 V in the step_in_lock_out_of_band case), and that rule,
not the assertion, is the check there. With C_f at 2.8 pF (about 0.18 V of vc a clk_div cycle) vc still
reaches 0.453 V in the model at the end of the calibration count, which the approach's new end on vc_hi does
not cover; it is listed under review_V9. The logic bench passes 398 checks (`bash tb/run_logic.sh bench`),
and the model bench meets the rows it met before at tt and slow (`signoff sim signoff/leodll.toml model
--corner C`). Lock comes 64 ns later at tt (3.755 µs against 3.691), the start-up pass through the reference
wait, and at 3.883 µs at slow.

The missing-edge detector took three tries (refgap bench, tt, slow and fast). An nmos trip with a resistor
pull-up gave time-outs of 3.85 ns at tt, 5.13 at slow and 2.83 at fast, because its trip point rose with
temperature, and it released in 1.5 ns. With an npn trip but a slower input stage the timing node was not
emptied at slow, 1 GHz, because the comparator took about 0.4 ns. The npn trip with a faster input stage
gave 2.20 to 3.01 ns over the corners. The model's gap detector timed only from rising edges and started
clear, and now times from either crossing and starts in a gap, as the circuit does.

bias_ok first compared the tail bias with a replica of itself built from vcm. That alone let bias_ok rise
0.9 µs early on the slow ramp, because vcm and vbn lag together by about 11 % there while the string still
follows vdd. A supply-headroom replica came 0.565 µs early at slow and 0.585 µs late at fast. A second check
that the buffered vcm has stopped moving (it trails an RC copy of itself by under 1 %) mended it.

## 23. The logic_sign fault timed out in CI on a slower host

| what failed | cause | fix | run |
|---|---|---|---|
| `.ci/run` on a clean clone of 250a40b ended SIGNOFF FAIL: the logic_sign fault gave no figure, because its logic bench had not finished after the bench's 5 minutes | the planted sign bug keeps every scenario from locking, so each runs to its lock limit: 181 s of one idle core against 86 s for the clean bench (`bash tb/run_logic.sh bench` on a patched copy and on a clean one, 2.0 GHz Xeon host), and CI's other runs shared the cores | the logic bench's time-out is 15 minutes, sized from those two times; the bench and its limits are unchanged | clean-clone `.ci/run` of 250a40b, CI=true, empty HOME |

The same run took 163 minutes on 8 cores (spec 7244 s, faults 2506 s) against 83 for 61ab440. Its figures are
those of 61ab440, but the loop bench's six runs took 6.17 to 9.31 CPU s a simulated ns against 3.32 to 5.38 in
that run, so this host runs the same work 1.7 to 1.9 times slower.

With the 15-minute time-out the clean-clone `.ci/run` of 3ca6922 on the same host ended SIGNOFF OPEN, with the
logic_sign fault caught and all three faults passed, after 154 minutes (spec 6626 s, faults 2574 s), still over
the 90 minutes (review_V17 in signoff/pending).

## 24. CI ran past 120 minutes on the CI host

| what failed | cause | fix | run |
|---|---|---|---|
| the CI of 5556197 did not finish within its 7200 s and was stopped during `signoff run` | the benches together took about 53,000 s of run time under load on a 2.0 GHz host (spec 6626 s and faults 2574 s on 8 cores in the clean-clone run of 3ca6922), and the CI host ran at about that speed; the six whole-loop runs were 35 % of it, and the faults phase reran the model bench at three corners with six of the eight cores idle | cheaper benches, with every figure kept (below) | clean-clone `.ci/run` of 3ca6922; the CI of 5556197 |

Each cut was run at one corner, and its figures were compared with the same corner of the clean-clone run of
3ca6922:

- **loop**: the chord and closed runs pause every 8 reference cycles and stop once their measure is taken. At tt,
  1 GHz the closed run took 134 cycles against 211 and the chord 82 ns against 103, with eps 0.0914 (0.0913),
  spe_ps 0.131 (0.156) and power_mw 85.237 (85.232).
- **model**: the sampler's two polarities, the noise runs and the two jitter references run side by side, up
  to six decks at a time. The bench took 841 s of wall at tt against 1373, with every figure identical.
- **cp**: one pump is built at a time, and each idle DC point is solved once; about 400 CPU s at tt against
  about 1040, with every row figure unchanged but qmatch_worst_pct (0.444293 to 0.444259).
- **step**, **sampload**, **div**: each transient ends after the last edge that a figure reads; figures
  identical. **pfd**: the zero-phase window step is read from the zero-phase run. **rxidle**: the mid-rail
  detector, read only at the DC point, is left out of the transient. **start**: its seven DC points run two at a
  time.
- Tried and dropped, because figures moved: a shorter wait and a coarser step in the ripple bench (period_pp
  at slow, 1 GHz 3.54 to 3.42 ps), three-cycle points in the line bench (up to 0.6 ps of settling left), and a
  15 or 20 ps maximum step in the step bench's transistor run (timestep too small).

The clean-clone `.ci/run` of 005327d (these cuts, CI=true, empty HOME) ended SIGNOFF OPEN after 134 minutes
(spec 6667 s, faults 1356 s), with 86 of 109 spec items passed and the faults 3 of 3. The faults phase halved,
but the benches took as long as before, because the host ran slower in that run (a comb run took 39 s on
average against 32 s, and nothing else ran on the machine). CI is still over 90 minutes (review_V17).

The model bench's two sampler decks now run with KLU, which the samp bench does not use, and the held PFD noise
deck, which no operating point enters, runs once for both references. At tt (`signoff sim signoff/leodll.toml
model --corner tt -j 1`, LEODLL_FIT_WORKERS=2) the sampler decks took 254 and 237 CPU s against 330 and 336, and
a rising deck run alone with KLU took 181 s, with every printed figure of the bench identical. The bench took
3040 CPU s against 3103, on a host where its unchanged decks ran up to 16 % slower than in the run before. Each
noise run's CPU is logged in cpu.log in its point's folder. Tried and dropped: a sampler transient shorter by
0.2 cycles (same offsets, no gain that could be measured) and KLU in the pump deck (nan at the DC points).

## 25. The whole-loop runs in two, for CI's time

The clean-clone CI of 005327d spent about 16,000 s of its bench time on the six whole transistor loop runs,
each over 30 minutes of CPU a corner. The loop bench now uses the specification's two runs in their place: a
settling run with a behavioural line, combiner, buffer, sampler and divider fitted to the bench's own open runs
at the corner, and ten reference cycles of the whole transistor loop started in lock. The failures on the way
are below; each was run with the loop bench at one corner (`signoff sim signoff/leodll.toml loop --corner C -j
2`, or the bench run by hand in a scratch folder with signoff's header and netlist).

| failure | cause | fix | run |
|---|---|---|---|
| the settling deck had no DC point with any solver setting, with the taps driven by ideal voltage sources (behavioural or constant, even at the real line's DC levels) | the kit's HBTs behind the taps do not converge from the all-zero guess when their bases are forced at once | each behavioural tap is a CML output: a 375 Ω load from vdd and a tail current that follows vbn | op-only copies of the chord deck, tt, 1 GHz |
| with the line, combiner, sampler and divider left out, KLU found no DC point at slow, 1 GHz (the chord and settling runs needed the third setting), and vbn sat 48 mV high with the combiner's tails copied with collectors on vdd | the left-out blocks carried most of vbn's load, some of their tails near saturation | the left-out blocks' tails on vbn are copied with their emitter resistors and their collectors held at the open run's DC level: KLU's first setting solves it in 6 s, and vbn is 0.90202 V against 0.902024 in the transistor loop | op-only copies, slow, 1 GHz |
| the first lock run, with vcp and vcn set by .ic and no preset, had no DC point with KLU | without a preset the pump's sources are on and the common-mode loop runs against the held nodes (as recorded in section 19) | the lock run starts from V_min, as a closed run does, releases the preset half a period in and charges the filter through a bench conductance until the pump's release | loop bench, tt, 1 GHz |
| a switch for that charge stopped the transient ("timestep too small" at 1.07 ns) | the switch's step of resistance | a conductance ramped in and out over 100 ps | loop bench, tt, 1 GHz |
| the correction's sign, judged on each step of the error, failed once at tt | the first comparisons after arm kick vc by about 20 mV, so the error overshoots and then follows the line's own delay | the sign is judged on vc's change over the cycle that holds each pump pulse, for comparisons 1 ps or more off the settled error | loop bench, tt, 1 GHz |
| at fast, 1 GHz the lock run started 1.7 ps early in place of 10, so only 3 comparisons could be judged, and at slow, 1 GHz it started 25.7 ps early | the quadratic D(vc) through the three presets is off the real line by up to about 16 ps near lock | the lock run holds the filter for four cycles, reads the transistor line's open-loop error, and moves its target once to 10 ps early of the settled error (8.6 ps at fast, 1 GHz) | loop bench, fast and slow |
| in the clean-clone CI of c4f220b the lock run at fast, 750 MHz failed the bench ("only 3 comparisons of the lock run are 1 ps or more off the settled error"), so that point gave no loop figure | the first comparison after arm corrected 70 % of the 12 ps start error (vc up 14 mV), and the error was within 1 ps of the settled one from the fourth comparison on; the bench asked for five judged comparisons | the lock run starts 20 ps early of the settled error in place of 10 (the arm rule's own start), and the check still asks for five judged comparisons; a first fix (0baa37f) asked for two, which loosened the check, and was taken back | clean-clone `.ci/run` of c4f220b; loop bench at fast, 750 MHz on each fix |
| in the same CI two ripple runs (fast, 750 MHz among them) passed their 20 minutes and the factors bench its 5, so their rows had no figure | the machine ran at a load of 11 to 13 on 8 cores, because up to three model benches ran six decks each beside signoff's eight runs | time-outs of 40 minutes for ripple and 15 for factors; the load itself is not yet lowered (review_V17) | clean-clone `.ci/run` of c4f220b |

Measured at slow (both references, `signoff sim signoff/leodll.toml loop --corner slow -j 2`, before the lock
run's aim): 1619 CPU s for both points; the settling run ran at 1.41 to 1.55 CPU s a simulated ns, the lock run at 6.7 to 9.2. The trims match the
transistor chords of the last CI (codes 15 and 12 at slow, 9 at tt, 1 GHz), but at fast, 750 MHz the behavioural
chord gives code 2 against 1. The settling run's loop gain is 12 to 19 % under the transistor loop's (0.0842
against 0.0976 at slow, 1 GHz, 0.0789 against 0.0971 at fast, 1 GHz), which is about what the line's memory
(0.13 to 0.19 ps/ps, step bench) adds, and the behavioural line has none (pending settle_memory).

Also run for CI's time and not merged: the comb bench's helper cut (a trim under 1 ps measured on the next edge)
saved about 4 % of the comb bench and moved mismatch samples by up to 0.47 ps, over the 0.2 ps the bench's
accuracy allows; the mismatch benches with noopiter and one DC sweep in cpmatch saved about 4 CPU minutes, with
every figure unchanged at tt, and were left out because their other corners were not run. The ripple bench now
ends its window at 0.76 of the ripple period (same figures at slow and fast), and the model bench's sampler
decks use KLU (section 24).

The clean-clone `.ci/run` of c4f220b (the two-run loop bench, CI=true, empty HOME) ended SIGNOFF FAIL after 131
minutes (spec 6222 s, faults 1593 s, faults 3 of 3), with 81 of 112 spec items passed: the lock run at fast,
750 MHz and the time-outs in the table above. CI is still over 90 minutes and over the landing's 120 on this
host (review_V17).

## 26. The lock run's start at slow, 750 MHz, and CI's load

This section's runs are on an 8-core AMD EPYC host, faster than the 2.0 GHz Xeon of sections 23 to 25: the
clean-clone `.ci/run` of 312e4e7 (the state of section 25, CI=true, empty HOME) took 4047 s here (spec 3171 s,
faults 851 s) against 7842 s for c4f220b there, and the landing of that work stopped at its 7200 s, during the
faults phase.

| failure | cause | fix | run |
|---|---|---|---|
| the clean-clone `.ci/run` of 312e4e7 ended SIGNOFF FAIL: the loop bench at slow, 750 MHz stopped on its check ("only 3 comparisons of the lock run are 1 ps or more off the settled error"), so static_phase, loop_eps, loop_dc_tries and the three lock rows had no figure there | the first two comparisons after arm move the line by a kick whatever the error (13.5 and 3.9 ps there: -17.9, -4.4, then -0.5 ps against a settled 0.2 ps; about 8 ps at fast, 750 MHz and 10 ps at tt, 750 MHz), so the 20 ps start of section 25 ended within 1 ps of the settled error after the third comparison | the lock run starts 30 ps early, inside the arm rule's 20 to 40 ps, and the check still asks for five judged comparisons: all six points then judged ten, none wrong, with four output edges in every cycle | clean-clone `.ci/run` of 312e4e7; `signoff sim signoff/leodll.toml loop --corner C -j 2` at tt, slow and fast on the fix |
| in the same run the machine's load reached 19 on 8 cores while the three model benches ran, and their CPU rose with it: 1642, 1736 and 1984 CPU s at tt, slow and fast against 1136 for tt run alone, and the loop bench's settling runs took 0.97 to 1.10 CPU s a simulated ns | the model bench ran up to six decks at once beside signoff's eight runs, as did the step bench's fit and the noise stage; past the cores every run is slower: sixteen copies of one comb deck at once took 56 s of wall and 23.6 to 27.6 CPU s each, against 22 s and 16.7 to 20.1 CPU s for eight (scratch copies of one tt sample of the comb bench, ngspice -b) | the fit, model and noise stages start a second deck only while a core is free, read from the runnable count in /proc/loadavg (benches/cores.py), as make -l does; the model bench's time-out is 90 minutes, since beside signoff's runs it may go one deck at a time. The model bench at tt gave every figure as before (`signoff sim signoff/leodll.toml model --corner tt -j 1`, with seven busy processes beside it for its first 150 s, during which it ran one deck) | clean-clone `.ci/run` of 312e4e7 and of 80272a4 |

The clean-clone `.ci/run` of 80272a4 (both fixes, CI=true, empty HOME) ended SIGNOFF OPEN after 3364 s, 17 %
under 312e4e7's (spec 2628 s, faults 713 s), with 89 of 112 spec items passed and the faults 3 of 3. The load
stayed at 9 to 10 runnable processes through the benches, the model benches took 1140, 1251 and 1469 CPU s, and
the settling runs 0.67 to 0.78 CPU s a simulated ns. Scaled by the 1.94 between the Xeon's 7842 s for c4f220b
and this host's 4047 s for 312e4e7 (nearly the same work), the run would take about 109 minutes at the Xeon's
speed: under the landing's 120, still over the 90 (review_V17). This is an estimate; no run was made there.

The clean-clone `.ci/run` of d977d87 (these fixes and the rxidle measure below, CI=true, empty HOME) ended SIGNOFF
OPEN after 2928 s (spec 2242 s, faults 666 s), 28 % under 312e4e7's on this host, with the same 89 of 112 spec
items and faults 3 of 3; its spec/table.md is identical to 80272a4's. At the same ratio it would take about 95
minutes on the Xeon, still over the 90. A clean-clone `.ci/run` of 171d7db (docs only) gave the same spec/table.md
in 3535 s (spec 2800 s, faults 710 s) on the same host: the time varies by about a fifth from run to run, and
that run scales to about 114 minutes.

The rxidle deck printed ref_ok_back_ns = -1 when ref_ok never rose after the reference's return, a figure that
only signoff's rule on negative figures against a lone max kept from passing ref_return; it now prints 9999 ns
(rxidle bench at tt: 4.6451 ns, as before).
