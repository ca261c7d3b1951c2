# megcharge

megcharge is a microwatt read-out channel for a capacitive MEMS microphone in SKY130, built from 1.8 V devices for an always-on machine-monitoring chip. A single-stage charge amplifier turns the sensor charge into a voltage on a 100 fF MIM feedback capacitor. A gate-biased pfet_01v8 pseudo-resistor in parallel with it sets the DC level of the input node, so the channel needs no clock and no reset switch in normal operation. The output drives the 2 pF input of an ADC directly. The channel runs from 1.62 to 1.98 V and from -40 to 85 C.

## Block diagram

```
                      +-------- Cf 100 fF (cap_mim_m3_1, 6.74 um) -----------+
                      |                                                       |
                      +--- Rf: 3 units, gates vgr, | 3 units, gates gf, -------+ fb_out
                      |         well inn    (mid)    well out, gf = out - VSG   |
 plate --1k-- Cs 1 pF +-- inn ----(-)\                                       |
  (sensor bench part) |               OTA >---- ota_out -----------------------+-- out --> 2 pF
                 Cp 2 pF   vcm ---(+)/  pfet_01v8_lvt pair, folded cascode
                           |
  cmref:  res_xhigh_po divider -- vdiv (0.4 VDD) -- Rref (2 units) -- vcm -- 10 pF
  bias:   ibias 100 nA -- cascoded mirrors -- vbp vbpc vbn vbnc
          replica: 20 units from vdiv to vgr at 20 pA, hot leakage diode -- vgr, vsink
  core:   OTA and feedback network, drawn and extracted (ota_out and fb_out apart)
  settle_n low: lvt switches close inn-out and vdiv-vcm
```

Mid-band gain is Cs/Cf, or 20 dB. Both halves of Rf are stacks of the same 0.42/1 um pfet_01v8 unit as the replica, which runs at 1 pA a unit, so each half saturates near a third of that unit current. The input half has static gates, because inn does not move, and its own well on inn, so no junction of the stack conducts from inn to a fixed node. The output half has its gates on gf, which a copy of the replica holds one VSG below the output, and its well on the output. The output swing therefore appears across Rf as drain-source voltage only, and the element conducts the same current in both directions. With static gates on the output half, the element conducts exponentially on the positive half-cycles, and the planted fault that does this (tests/faults) gave -40.5 dB THD at tt.

The input half's well leaks to the substrate when hot, and that current reaches inn through Rf. An n+ diode on the first node of each gate sink (XDR in the bias block, XDG in the feedback network) adds a sink current that grows with the same leakage, so both halves of Rf fall when hot. At fast_hot the diode carries 1.9 pA at 50 C, 12 pA at 70 C and 38 pA at 85 C, beside the 22 pA of the replica's sink at 27 C (operating points of the schematic core). The lower edge rises from 12 Hz at 27 C to 34 Hz at 85 C at fast_hot, and the output sits 13 mV above vcm there.

The OTA and the feedback network are drawn as one core cell (layout/megcharge_core.tcl, picture in doc/megcharge_core.png). Cf is a 6.74 um MIM square, whose drawn plates bring the feedback capacitance that the ac bench reads at tt to 101.2 fF on the extracted core (the sensor's 1 pF over the mid-band gain, which includes a loop-gain error near 1%).

## Results

Figures from `signoff run signoff/megcharge.toml` in a clean clone on 2026-12-23, with the core (OTA and feedback network) from its extracted layout, capacitance only, and the bias and reference blocks as schematics. The bench-side well diodes of benches/parasitics.spice carry the drawn well areas of the core. signoff's own table labels these mixed netlists "schematic".

| Figure | Limit | tt | slow_cold | fast_hot | fast_hot_low_supply |
|---|---|---|---|---|---|
| Gain at 1 kHz (dB) | 18.5 to 21.5 | 19.90 | 18.78 | 21.07 | 18.78 |
| Upper -3 dB edge (kHz) | 20 or more | 49.9 | 59.0 | 42.6 | 53.8 |
| Lower -3 dB edge at 70 C (Hz) | 20 or less | 15.6 | 13.0 | 18.7 | 14.0 |
| Lower -3 dB edge at -40 C and 27 C (Hz) | 20 or less | 10.0 | 8.1 | 12.5 | 9.1 |
| Lower -3 dB edge at 85 C (Hz) | 40 or less | 28.6 | 24.1 | 33.9 | 25.4 |
| Output noise, 20 Hz to 20 kHz (uVrms) | 1000 (stretch 600) | 388 | 306 | 489 | 389 |
| THD at 0.3 V peak out (dB) | -50 or less | -62.8 | -61.6 | -56.8 | -57.2 |
| Tone gain in transient (dB) | 18.5 to 21.5 | 19.90 | 18.78 | 21.04 | 18.76 |
| Output offset sigma, 30 fixed-seed samples (mV) | 5 or less | 2.05 | 2.07 | 2.45 | 2.45 |
| Phase margin (deg) | 60 or more | 85.7 | 85.3 | 86.1 | 85.0 |
| Start-up from a 100 us ramp (ms) | 100 or less | 13.3 | 25.9 | 10.4 | 10.5 |
| Gain of a plate step after start-up (dB, project row) | 18.5 to 21.5 | 19.89 | 18.77 | 21.06 | 18.78 |
| Supply rejection at 1 kHz (dB) | 40 (stretch) | 32.1 | 33.3 | 30.3 | 32.5 |
| out - vcm at the operating point (mV, project row) | within 20 | 0.11 | 0.03 | 13.2 | 13.4 |
| vcm - 0.4 VDD (mV, project row) | within 10 | 0.18 | 0.15 | 0.19 | 0.09 |
| Operating-point move, gmin 1e-15 against 1e-18 S (mV, project row) | 1 or less | 0.11 | 0.11 | 0.04 | 0.04 |
| Tone drift still to come (mV, project row) | within 30 | 0.6 | -1.0 | 1.7 | 2.4 |
| Recovery after 5 ms knocks of both signs (ms, project row) | 100 or less | 11.0 | 6.8 | 9.4 | 10.2 |
| Least VDS - VDSAT, OTA and bias, output at vcm -+0.3 V (mV, project row) | 50 or more | 85.7 | 23.6 | 61.3 | 60.1 |
| Least gf under the 0.3 V tone (mV, project row) | 0 or more | 65 | -40 | 294 | 147 |

At tt only: quiescent power 10.85 uW (limit 14). The mean plus three sigma of the lower edge over 30 mismatch samples at fast_hot and -40 C is 17.1 Hz (project row, limit 20). The headroom row misses at slow_cold, where the drain-end unit of the replica's gate sink has 23.6 mV, and the gf row misses there too. Both are open in signoff/pending with their reasons. The model's gain agreement and the control block's rows are not measured, because those parts are not built yet.

The core alone (`signoff run signoff/megcharge_core.toml`, same day) is DRC-clean in the kit's KLayout deck and Magic's full rules and matches its schematic in LVS. Its open-loop gain at 10 Hz on the extracted netlist is 72.4 dB at tt, 71.8 at slow_cold, 72.6 at fast_hot and 71.9 at fast_hot_low_supply (project row, 70 dB or more). The cell is 26,100 um^2.

## Ports of the top cell

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | input | 100 nA sunk from vdd into the block |
| inn | analog | sensor node (virtual ground at 0.4 VDD) |
| out | analog | output, 0.4 VDD at rest, 0.3 V peak full scale |
| settle_n | input | active low, held low through power-up and then driven to VDD; at least 0.16 ms from the start of a 100 us supply ramp |

With settle_n low, lvt PMOS switches short inn to out and vcm to the divider tap. With it high, an NMOS clamp holds the midpoint of the inn-to-out switch pair at vdiv, so every slow node starts at its operating point. The startup bench holds it low for 2 ms from the start of the supply ramp and releases it with a 1 us edge through 1 kOhm.

Runs of the startup bench over the hold time on the extracted core, at every corner, found 0.16 ms from the start of the ramp (60 us after VDD is valid) to be the shortest hold that meets the startup row everywhere. A hold of 0.14 ms left vcm 15.6 mV short at slow_cold after 150 ms. After the release the output settles within 10 mV in 2.4 to 23 ms, because the release couples a little charge onto inn, which Rf then returns.

If settle_n is never asserted (tied to the supply), vcm reaches its level through Rref alone. In runs of the startup bench with the schematic core, vcm came within 10 mV of its operating point after 7.0 s at tt, 4.2 s at slow_cold and 3.3 s at fast_hot_low_supply, and the output after 5.7, 2.9 and 3.0 s. The fast_hot run of that length did not finish. Until then the channel sits away from its operating point. After an overload the output returns within 10 mV by itself, in 11.0 ms at worst, and settle_n is not needed.

## Use

The project needs ngspice 45, the sky130A kit under `$PDK_ROOT`, Magic and KLayout (for the core's DRC and LVS), Tcl 8.6 with tcllib, GNU make and `signoff`, the sign-off tool of the project. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

```
apt-get install tcl8.6 tcllib make patch
make test
```

| Target | What it does |
|---|---|
| `make test` | our own tests (`tclsh tests/run.tcl`, whose last line is `N passed, N failed`), then the core's GDS and `signoff run` on every configuration in signoff/ |
| `make layout` | draws the core with Magic into build/layout/megcharge_core.gds, redraws doc/megcharge_core.png (needs KLayout's Python module in `$PYTHON_EXE`) and runs `signoff run signoff/megcharge_core.toml` (DRC, LVS, extraction and the open-loop gain row) |
| `make pex` | the whole-channel sign-off with the extracted core |
| `make sim` | every bench at one point through `signoff sim`, mismatch rows left out, results in build/sim/ |
| `make crossings` | the shortest bench of each block at six crossings of the ranges (benches/crossings.toml), results in build/crossings/ |

`make sim` runs at typical (CORNER=tt VDD=1.8 TEMP=27) unless told otherwise, for example `make sim CORNER=ss VDD=1.62 TEMP=-40`, and `BENCH="ac noise"` picks benches. CORNER is the process (tt, ss or ff), and with RES and CAP it selects a corner of the configuration. RES and CAP default to the specification's corner of that process (ss high, ff low, tt nominal), so `CORNER=ff` runs fast_hot and `CORNER=ff RES=high CAP=high` runs fast_hot_low_supply. VDD and TEMP replace that corner's supply and temperature. A process or RES and CAP pair with no corner in the configuration, an unknown bench, a supply outside 1.62 to 1.98 V, a temperature outside -40 to 85 C and a value that is not a number are refused in one line before anything runs.

## Open items

signoff/pending lists what is not met or not built, and CI prints it. At present:

- The real-number model and its bench, the control block with its benches and flow, the sweeps and the datasheet are not built, and the planted faults for the model and the logic wait for them.
- The headroom row misses at slow_cold (23.6 mV against 50, in the replica's gate sink) and the gf row misses there (-40 mV against 0).
- Two crossings are open: the OTA's top mirror has 21 mV of headroom at ss, 85 C, and the replica's gate sink 32 mV at ff, 1.62 V, -40 C.
- The supply rejection stretch row (40 dB) is missed at every corner, 30 dB at worst.

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block (bias, OTA, feedback network, common-mode reference), the core cell and the top cell |
| layout/ | the Magic script that draws the core, and the script for its picture |
| benches/ | ngspice decks, the sensor model, the bench-side well diodes and the crossing corners |
| tools/ | the measurement code behind the benches |
| tests/ | tests of the measurement code and of `make sim`, their cases and the planted faults |
| signoff/ | the two configurations, the locked limits and the pending list |
| doc/ | design review table, design notes and the picture of the core |
