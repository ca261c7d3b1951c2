# megcharge

megcharge is a microwatt read-out channel for a capacitive MEMS microphone in SKY130, built from 1.8 V devices for an always-on machine-monitoring chip. A single-stage charge amplifier turns the sensor charge into a voltage on a 100 fF MIM feedback capacitor. A gate-biased pfet_01v8 pseudo-resistor in parallel with it sets the DC level of the input node, so the channel needs no clock and no reset switch in normal operation. The output drives the 2 pF input of an ADC directly. The channel runs from 1.62 to 1.98 V and from -40 to 85 C.

## Block diagram

```
                      +-------- Cf 100 fF (cap_mim_m3_1, 6.75 um) -----------+
                      |                                                       |
                      +--- Rf: 2 units + lvt, gates vgr | lvt + 2 units, gf ---+ fb_out
                      |         well inn        (mid)     well out, gf = out - VSG |
 plate --1k-- Cs 1 pF +-- inn ----(-)\                                       |
  (sensor bench part) |               OTA >---- ota_out -----------------------+-- out --> 2 pF
                 Cp 2 pF   vcm ---(+)/  pfet_01v8_lvt pair, folded cascode
                           |
  cmref:  res_xhigh_po divider -- vdiv (0.4 VDD) -- Rref (2 units) -- vcm -- 10 pF
  bias:   ibias 100 nA -- cascoded mirrors -- vbp vbpc vbn vbnc
          replica: 28 units from vdiv to vgr at 0.32 pA each -- vgr, vsink
  servo:  pair (out against vdiv, 15 pA tail, x16 while servo_fast) -- 40 pF -- srv
          -- lvt converter and current divider -- vsv
  core:   OTA and feedback network, drawn and extracted (ota_out and fb_out apart),
          servo output (vsv) and sink on inn, gf brought out for the benches
  settle_n low: lvt switches close inn-out and vdiv-vcm
```

Mid-band gain is Cs/Cf, or 20 dB. Each half of Rf is two 0.42/1 um pfet_01v8 units, the unit of the replica, followed at the midpoint end by a 0.42/0.5 um pfet_01v8_lvt unit. The replica runs at 0.32 pA a unit, so a half saturates near 0.16 pA at 27 C. The lvt unit conducts far more than the standard units at the same gate voltage, so it adds no resistance, and its junction on the midpoint leaks a fifth of a standard one. The input half has static gates, because inn does not move, and its own well on inn, so no junction of the stack conducts from inn to a fixed node. The output half has its gates on gf, which a copy of the replica (the follower) holds one VSG below the output, and its well on the output. The follower's 28 units are drawn with isolated drains of the replica unit's junction, because when hot the drains on gf and on vgr take a large share of their sinks' current, and both halves run at one VSG only if those junctions match. The output swing therefore appears across Rf as drain-source voltage only, and the element conducts the same current in both directions. With static gates on the output half, the element conducts exponentially on the positive half-cycles, and the planted fault that does this (tests/faults) fails the THD row.

When hot, the junctions of Rf's own nodes conduct in the saturated direction about as much as its channel. The replica's drains on vgr leak in step with them and take a growing share of the fixed sink current from the replica's channel, so Rf's saturated current stays near 0.16 to 0.25 pA from -40 to 85 C and the lower edge between 4.1 and 6.5 Hz at every corner. A small saturated current keeps the distortion low at the bottom of the band, because Rf then carries a small share of the feedback current.

At 85 C Rf is about 3e11 Ohm, so every tenth of a pA on inn is worth about 30 mV at the output, and the inn well leaks 0.32 pA at fast_hot. No DC level rests on two leakages cancelling: a slow servo of out - vdiv (which vcm equals at DC) returns inn's current. An lvt PMOS pair with a 15 pA tail integrates the difference on 40 pF, an lvt converter and a 20:2 current divider turn that level into a gate voltage vsv, and two 0.42/4 um standard-VT PMOS fingers with their drain on inn return the current. A PMOS in the inn well with its drain at vss sinks a current of the same junction model, so that the current the servo returns stays positive with each leakage at half and at twice its value. The servo's output conductance on inn is far below Rf's. It runs at 16 times its rate while servo_fast is high, for 62.5 ms after settle_n rises, and its margin then is 47.8 deg at worst. After that its loop crosses 0 dB near 0.5 Hz when hot, with 85.5 deg of margin at rest and 63.4 deg under a sustained 0.3 V tone at 100 Hz, at worst over the corners. The design notes give the reasons for each part. With each leakage on inn (the well, the servo's output drain, the sink's drain) at half and at twice its value, out - vcm stays within 3.9 mV at fast_hot and fast_hot_low_supply on the extracted core.

The OTA's fold sits at 0.14 V, set by the standard-VT diode of vbnc, so that the NMOS output cascode stays saturated at the 0.35 V trough of a 0.3 V tone at 1.62 V and 85 C. The fold sinks are 8 um wide at 15 um length, which keeps their VDSAT near 65 mV at that fold and the open-loop gain above 70 dB.

The OTA and the feedback network are drawn as one core cell (layout/megcharge_core.tcl, picture in doc/megcharge_core.png), with a p-tap ring and an n-well ring at vdd around the input band, Cf and the whole inn route. Cf is a 6.75 um MIM square, whose drawn plates bring the feedback capacitance that the ac bench reads at tt to 101.2 fF on the extracted core (the sensor's 1 pF over the mid-band gain, which includes a loop-gain error near 1%).

## Results

doc/datasheet.md holds every figure of the last runs, each tagged model, extracted or logic, with the plots and the design choices that SKY130 forces. It is written by `make datasheet` from the last runs as they are. CI writes the same document from its own runs into build/datasheet.md, so a figure that the template names and the runs lack fails CI. The headline figures below come from `signoff run signoff/megcharge.toml` in the clean-clone CI run of commit 48f20ab on 2026-12-24 (CI green in 1467 s), with the core (OTA, feedback network, and the servo's output and sink on inn) from its extracted layout, capacitance only, and the bias block, the reference and the rest of the servo as schematics.

| Figure | Limit | Worst | Corner |
|---|---|---|---|
| Gain at 1 kHz (dB) | 18.5 to 21.5 | 18.75 and 21.05 | fast_hot_low_supply, fast_hot |
| Upper -3 dB edge (kHz) | 20 or more | 41.8 | fast_hot |
| Lower -3 dB edge at -40, 27 and 70 C (Hz) | 20 or less | 6.3 | fast_hot at -40 C |
| Lower -3 dB edge at 85 C (Hz) | 40 or less | 6.4 | fast_hot |
| Lower edge over mismatch, mean plus 3 sigma, 70 C and 85 C (Hz) | 20 and 40 (project rows) | 7.8 and 7.9 | fast_hot |
| Output noise, 20 Hz to 20 kHz (uVrms) | 1000 (stretch 600) | 495 | fast_hot |
| THD at 0.3 V peak out, 1 kHz (dB) | -50 or less | -62.7 | fast_hot_low_supply |
| THD at 0.3 V peak out, 100 Hz (dB) | -50 or less (project row) | -52.0 | fast_hot |
| THD at 0.3 V peak out, 5 kHz (dB) | -50 or less (project row) | -52.9 | fast_hot_low_supply |
| Level under a 0.3 V tone less the operating point, 100 Hz and 1 kHz (mV) | within 30 (project row) | -23.7 | tt, 100 Hz |
| Output offset sigma, 30 fixed-seed samples (mV) | 5 or less | 3.69 | fast_hot |
| Output offset sigma with every leakage on inn doubled (mV) | 5 or less (project row) | 3.73 | fast_hot |
| out - vcm at the operating point (mV) | within 20 (project row) | 2.5 | fast_hot_low_supply |
| out - vcm with each leakage on inn at half and twice, 85 C (mV) | within 20 (project rows) | 3.9 | fast_hot_low_supply, inn well doubled |
| Level under a 100 Hz tone with each leakage at half and twice (mV) | within 30 (project rows) | 23.3 | fast_hot_low_supply, inn well doubled |
| THD at 100 Hz and 1 kHz with each leakage at half and twice (dB) | -50 or less (project rows) | -51.6 | fast_hot, 100 Hz, inn well doubled |
| Servo phase margin under a 100 Hz tone, at rest, and at rest with servo_fast high (deg) | 45 or more (project rows) | 63.4, 85.5 and 47.8 | fast_hot_low_supply, fast_hot_low_supply, fast_hot |
| Quiescent power (uW) | 14 or less | 10.95 | tt |
| Phase margin (deg) | 60 or more | 84.4 | fast_hot_low_supply |
| Start-up from a 100 us ramp, control block in the loop, four sign-off corners (ms) | 100 or less | 70.7 | fast_hot_low_supply |
| Recovery from a 5 ms knock of -0.1 V at the plate that follows a 5 ms knock of +0.1 V by 25 ms (ms) | 100 or less (project row) | 12.9 | fast_hot |
| Model against transistors, 1 kHz gain (dB) | 0.3 or less | 0.009 | fast_hot |
| Headroom, hand-written netlists (mV) | 50 or more (project row) | 72.6 | slow_cold |
| Supply rejection at 1 kHz (dB) | 40 (stretch) | 36.0 | fast_hot |

Every row is met except the gf row, which misses at slow_cold (-49.4 mV against 0 on the extracted core) and is out of reach for this topology by analysis, with its attempts in signoff/pending, and the supply rejection stretch row, which misses at every corner (35.97 to 37.71 dB). The core alone (`signoff run signoff/megcharge_core.toml`) is DRC-clean in the kit's KLayout deck and Magic's full rules, matches its schematic in LVS and has 70.7 dB of open-loop gain at worst (slow_cold).

The drift bench holds the output level under a sustained tone. From the operating point a cosine at 0.3 V peak output is switched on and run for 3 s at 32 points a cycle, with ngspice's reltol at 1e-5 because the level moves with a mean current of femtoamperes (1e-4 below 0 C, that is at slow_cold, where the transient's operating point fails at 1e-5; the log and the post say which). With the servo the level moves in two modes: the feedback network's approach (0.1 to 0.3 s) and the servo's return, which overshoots by a few mV at 100 Hz. The cycle means after the first are fitted with one exponential approach, or, where no one exponential follows them, those of the record's last third. The level has settled when the record holds five fitted time constants or the last third spans less than 0.1 mV. At 1 kHz at the hot corners the servo's return is still under way at the end of the record (the fit to the last third leaves 0.16 mV to go at fast_hot and 0.49 mV at fast_hot_low_supply), and the row then counts the farther from the operating point of the last cycle mean and the fitted final level. `make drift-record` runs the record for 10 s there (its run on this design, extracted core, settled within the 10 s: +16.48 and +17.86 mV at 1 kHz at fast_hot and fast_hot_low_supply, against the +16.49 and +17.87 mV that the 3 s record counts, and +18.49 and +19.44 mV at 100 Hz). The row holds that level less the operating point within 30 mV at 100 Hz and 1 kHz: -23.7 and -20.4 mV at tt (100 Hz and 1 kHz), +10.2 and -4.4 mV at slow_cold, +18.5 and +16.5 mV at fast_hot, +19.5 and +17.9 mV at fast_hot_low_supply. At tt and slow_cold the servo returns almost nothing, and the walk there comes from Rf itself; what sets its size was not investigated. The servo's pair does not follow the tone's troughs at its 15 pA tail, so under a tone it holds the output some 15 to 23 mV above the tap at the hot corners.

## Model

model/megcharge.sv is a real-number model of the channel for chip-level simulation in Icarus Verilog. It carries the mid-band gain, first-order edges at fL and fH (bilinear, prewarped), square and cube terms on the output swing, and seeded noise in three parts (white and 1/f from the amplifier, which pass both edges, and the feedback resistor's, which is flat below fL). While settle_n is low its output is held at vcm.

| Parameter | Meaning | Fitted from |
|---|---|---|
| GAIN | mid-band gain, out over plate, with its sign | .ac at 1 kHz, divided by the edges' loss there |
| F_LOW, F_HIGH | -3 dB edges against the 1 kHz gain | .ac |
| SQUARE, CUBIC | output curvature | second and third harmonics of the 0.3 V tone |
| NOISE_WHITE, NOISE_FLICKER, NOISE_LOW | noise densities at the output | .noise, least squares on the relative error |
| VCM | output level | operating point |
| STEP, SEED, NOISE_ON | update interval, noise seed, noise switch | chosen by the user |

The model bench (`tclsh tools/model.tcl`, bench model) runs benches/model_fit.sp on the same netlists as the channel's sign-off at the corner it is given, fits the parameters, runs the model in Icarus (benches/model_tb.sv) and prints gain_error_db against the transistors' tone at 0.3 V peak, and the model's own gain, edges, noise and THD, which project rows hold to the specification's limits. `make model-check` runs it at every corner on its own, and `make sweeps` records THD against amplitude and long spectra from the model, with the parameters fitted in the channel sign-off, into doc/sweeps.md. The model's curvature is fitted at 0.3 V, and it does not follow the transistors at other amplitudes (doc/sweeps.md and the design notes).

## Control block

rtl/megcharge_ctrl.sv holds settle_n low after reset and releases it after a fixed count of the always-on clock, and then holds the servo at its fast rate for a second fixed count.

| Port | Direction | Function |
|---|---|---|
| clk | input | always-on 32.768 kHz clock |
| rst_n | input | asynchronous reset, active low |
| settle_n | output | low from the assertion of reset to the end of the count, then high until the next reset |
| servo_fast | output | high from the edge on which settle_n rises for FAST_CYCLES = 2048 edges (62.5 ms), then low until the next reset |

Reset clears the block at once. Its release passes through two flip-flops, so the count starts on a whole cycle, and settle_n rises on the 66th rising edge of clk after rst_n rises (two edges of release and HOLD_CYCLES = 64 counts), or 2.01 ms. A stopped clock stops the count, and settle_n stays low until the clock runs again and the count ends. servo_fast rises on the edge on which settle_n rises and falls 2048 edges later; it cannot rise again before the next reset. Both outputs come straight from flip-flops.

The bench ctrl (`tclsh tools/ctrl.tcl`) runs the self-checking testbench around the model (benches/ctrl_tb.sv) and the reset test (benches/ctrl_reset_tb.sv) in Icarus and prints failures and unknown_outputs. The bench ctrl_flow (`tclsh flow/run.tcl`, or `make flow`) hardens the block with the kit's stock OpenROAD flow for sky130hd on a 50 um square die with a 39.6 by 38.1 um core: 67 standard cells beside taps and fill (21 flip-flops, 37 logic cells, 4 clock buffers and 5 buffers and delay cells from timing repair), at 71% utilisation (the clean-clone CI run of commit 48f20ab). Timing is repaired at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, and the routed block is then timed with its extracted parasitics at each corner alone with a 5% derate. Hold slack is 0.64 ns at the slow corner and 0.16 ns at the fast one. Setup slack exceeds 15 us at both, because each port is given half a period outside the block. The route has no DRC, antenna, slew, capacitance or fanout violation. Both corners read the one set of parasitics that the flow extracts with the platform's OpenRCX rules.

## Ports of the top cell

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | input | 100 nA sunk from vdd into the block |
| inn | analog | sensor node (virtual ground at 0.4 VDD). It connects to the sensor alone, with no ESD structure, pad leakage or other path that carries current, and the sensor's own leakage is taken as zero, because the servo returns only the channel's own leakage on inn (at 85 C every tenth of a pA on inn is worth about 30 mV at the output) |
| out | analog | output, 0.4 VDD at rest, 0.3 V peak full scale |
| settle_n | input | active low, held low through power-up and then driven to VDD. The hold is the control block's, 66 rising edges of the 32.768 kHz clock after rst_n rises (2.01 ms), with rst_n released once the supply is valid. A release 0.16 ms after the start of a 100 us supply ramp fails the start-up row at slow_cold, fast_hot and fast_hot_low_supply |
| servo_fast | input | high runs the DC servo at its fast rate; the control block drives it high for 62.5 ms from the rise of settle_n and low after that, where the servo margin at rest and under a tone is signed off |

With settle_n low, lvt PMOS switches short inn to out and vcm to the divider tap. With it high, an NMOS clamp holds the midpoint of the inn-to-out switch pair at vdiv, so every slow node starts at its operating point. The control block (see below) drives it.

In the startup bench, settle_n and servo_fast come from the control block through d_cosim (compiled with Verilator by `make ctrl`; the design notes say why not Icarus there). The block is clocked by a 32.768 kHz pulse with 50 ns edges for 2200 cycles (67.1 ms), past the end of the fast window, and reset by a power-on reset that rises 50 us after the end of the 100 us supply ramp. settle_n rises 2.14 ms after the ramp starts and reaches the channel with a 1 us edge through 1 kOhm.

The control block's hold meets the startup row at the four sign-off corners. With a 100 us ramp and settle_n released 0.16 ms after its start, vcm and inn have not reached their levels, and the rest of their rise reaches the output through the noise gain, to be returned by Rf's saturated current and the servo. The start-up row then fails at slow_cold, fast_hot and fast_hot_low_supply.

If settle_n is never asserted (tied to the supply), vcm reaches its level through Rref alone. In runs of the startup bench with the schematic core of an earlier design, not repeated since, vcm came within 10 mV of its operating point after 7.0 s at tt, 4.2 s at slow_cold and 3.3 s at fast_hot_low_supply, and the output after 5.7, 2.9 and 3.0 s. The fast_hot run of that length did not finish. Those runs may also have started vcm, inn, out and vdiv at 0.4 VDD (the bench did from the commit that added the starting points), which would understate the time. Until then the channel sits away from its operating point.

The overload bench steps the plate by +0.1 V for 5 ms and, 25 ms after the end of that knock, by -0.1 V for 5 ms, with settle_n high throughout. Counted from the end of the second knock, the output returns within 10 mV of its operating point by itself in 12.9 ms at worst (fast_hot). A single knock and a longer overload take longer, and the bench does not measure them.

## Use

The project needs ngspice 45, the sky130A kit under `$PDK_ROOT`, Magic and KLayout (for the core's DRC and LVS), Icarus Verilog 13 (the model and the control block's testbenches), Verilator and a C++ compiler (the control block in the startup bench), Yosys and OpenROAD with its flow scripts under `$FLOW_HOME` (the control block's flow), ImageMagick with the DejaVu fonts (the datasheet's plots), Tcl 8.6 with tcllib, GNU make and `signoff`, the sign-off tool of the project. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

```
apt-get install tcl8.6 tcllib make patch g++ imagemagick fonts-dejavu-core
make test
```

| Target | What it does |
|---|---|
| `make test` | our own tests (`tclsh tests/run.tcl`, whose last line is `N passed, N failed`), then the core's GDS and `signoff run` on every configuration in signoff/, then `make check-datasheet` |
| `make layout` | draws the core with Magic into build/layout/megcharge_core.gds, redraws doc/megcharge_core.png (needs KLayout's Python module in `$PYTHON_EXE`) and runs `signoff run signoff/megcharge_core.toml` (DRC, LVS, extraction and the open-loop gain row) |
| `make pex` | the whole-channel sign-off with the extracted core |
| `make sim` | every bench at one point through `signoff sim`, mismatch rows left out, results in build/sim/ |
| `make crossings` | the shortest bench of each block at seven crossings of the ranges (benches/crossings.toml), results in build/crossings/ |
| `make model-check` | the model bench at every corner on the extracted core, results in build/model-check/ (the sweeps read the sign-off's model runs instead) |
| `make sweeps` | THD against amplitude and long spectra from the model at every corner, with the parameters that the channel sign-off fitted (`make pex` or `make test` first), and the tone bench at slow_cold at 0.1, 0.3 and 0.45 V peak at 1 kHz, into build/sweeps/ and doc/sweeps.md |
| `make flow` | the control block through the stock OpenROAD flow, results in build/flow/ |
| `make bias-sweep` | the ac bench at fast_hot and 70 C with ibias at 90, 100 and 110 nA, into build/bias-sweep/ |
| `make drift-record` | the drift bench at fast_hot and fast_hot_low_supply with a 10 s record, into build/drift-record/, for the level at 1 kHz that is still moving at the end of the sign-off's 3 s record |
| `make plots` | redraws doc/plots/ from the channel sign-off's model runs and the sweeps, and runs nothing |
| `make datasheet` | doc/datasheet.md and its plots from the last runs as they are: build/signoff/megcharge (`make pex` or `make test`), build/signoff/megcharge_core (`make layout` or `make test`), build/bias-sweep (`make bias-sweep`) and build/sweeps (`make sweeps`). It runs none of them and stops with one line naming a run that is missing |
| `make check-datasheet` | after the sign-off runs, the bias sweep and the sweeps of this tree, then build/datasheet.md with its plots in build/plots/, leaving doc/ alone |

`make sim` runs at typical (CORNER=tt VDD=1.8 TEMP=27) unless told otherwise, for example `make sim CORNER=ss VDD=1.62 TEMP=-40`, and `BENCH="ac noise"` picks benches. CORNER is the process (tt, ss or ff), and with RES and CAP it selects a corner of the configuration. RES and CAP default to the specification's corner of that process (ss high, ff low, tt nominal), so `CORNER=ff` runs fast_hot and `CORNER=ff RES=high CAP=high` runs fast_hot_low_supply. VDD and TEMP replace that corner's supply and temperature. A process or RES and CAP pair with no corner in the configuration, an unknown bench, a supply outside 1.62 to 1.98 V, a temperature outside -40 to 85 C and a value that is not a number are refused in one line before anything runs.

## Open items

signoff/pending lists what is not met, and CI prints it. At present:

- The gf row misses at slow_cold (-49.4 mV against 0) and is out of reach by analysis, with its three attempts in the row.
- The supply rejection stretch row (40 dB) is missed at every corner (35.97 to 37.71 dB), since the servo's output and gate line add coupling from the supply onto inn.
- The bias block, the reference and the servo's pair, integrator and converter are schematics (only the servo's output and sink on inn are drawn), and the second gain range and the two-sensor select are not built.
- Start-up misses the 100 ms row at 85 C on ss and tt devices at every supply of the range, because the servo starts from the supply ramp's lift of srv, below what inn's leakage needs there, and its fast window ends first. In `make crossings`, run once outside CI on this design, out is still 93.5 mV (ss, 1.62 V) and 16.6 mV (tt, 1.62 V) off its operating point at the end of the 150 ms record. Start-up also fails at ss and 1.98 V with high and with low passives and at tt and 1.8 V. `make crossings` holds neither the high-passive point at ss and 1.98 V nor tt at 1.8 V, and at the low-passive point the operating point of its tone, headroom, servo and start-up transients failed (cause not found). The gain after start-up holds.
- The design review's open cases on the servo: a reset without a power cycle lets the servo integrate while settle_n is low (B11), and the pair's mirror leaves the level under a 100 Hz tone some 15 to 23 mV above the operating point at the hot corners (B3), within the 30 mV row.
- The tone bench still prints its older drift estimate (slope of the cycle means times the small-signal time constant), which doc/sweeps.md shows and no row reads.
- The model's curvature is fitted at 0.3 V peak and does not follow the transistors at 0.1 and 0.45 V (doc/sweeps.md). The model has no servo and no drift under a tone: its level is the fitted operating point.

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block (bias, OTA, feedback network, common-mode reference, DC servo), the core cell and the top cell |
| layout/ | the Magic script that draws the core, and the script for its picture |
| benches/ | ngspice decks, the sensor model, the bench-side well diodes and leakage copies, and the crossing corners |
| model/ | the real-number model |
| rtl/ | the control block |
| flow/ | the control block's configuration for the stock OpenROAD flow, and the script that runs and times it |
| tools/ | the measurement code behind the benches, the model's fit, the sweeps, the plots and the datasheet's generator with its template |
| tests/ | tests of that code and of `make sim`, their cases and the planted faults |
| signoff/ | the two configurations, the locked limits and the pending list |
| doc/ | datasheet (generated), sweeps summary (generated), plots, design review table, design notes and the picture of the core |
