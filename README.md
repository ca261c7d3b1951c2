# megcharge

megcharge is a microwatt read-out channel for a capacitive MEMS microphone in SKY130, built from 1.8 V devices for an always-on machine-monitoring chip. A single-stage charge amplifier turns the sensor charge into a voltage on a 100 fF MIM feedback capacitor. A gate-biased pfet_01v8 pseudo-resistor in parallel with it sets the DC level of the input node, so the channel needs no clock and no reset switch in normal operation. The output drives the 2 pF input of an ADC directly. The channel runs from 1.62 to 1.98 V and from -40 to 85 C.

## Block diagram

```
                      +------------ Cf 100 fF (cap_mim_m3_1) -------------+
                      |                                                   |
                      +--- Rf: 3 units, gates on vgr | 3 units, gates on gf ---+ fb_out
                      |                 (mid)          gf = out - VSG(replica) |
 plate --1k-- Cs 1 pF +-- inn ----(-)\                                       |
  (sensor bench part) |               OTA >---- ota_out -----------------------+-- out --> 2 pF
                 Cp 2 pF   vcm ---(+)/  pfet_01v8_lvt pair, folded cascode
                           |
  cmref:  res_xhigh_po divider -- vdiv (0.4 VDD) -- Rref (2 units) -- vcm -- 10 pF
  bias:   ibias 100 nA -- cascoded mirrors -- vbp vbpc vbn vbnc
          replica: 20 units from vdiv to vgr at 20 pA -- vgr, vsink
  settle_n low: lvt switches close inn-out and vdiv-vcm
```

Mid-band gain is Cs/Cf, or 20 dB. Both halves of Rf are stacks of the same 0.42/1 um pfet_01v8 unit as the replica, which runs at 1 pA a unit, so each half saturates near a third of that unit current. The input half has static gates, because inn does not move. The output half has its gates on gf, which a copy of the replica holds one VSG below the output, and its well on the output. The output swing therefore appears across Rf as drain-source voltage only, and the element conducts the same current in both directions. With static gates on the output half, the element conducts exponentially on the positive half-cycles, and the planted fault that does this (tests/faults) gave -40.4 dB THD at tt.

## Results

Schematic figures from `signoff run signoff/megcharge.toml`, run on 2026-12-22 on the netlists in spice/ with the estimated well diodes and wire loads of benches/parasitics.spice. Nothing is extracted yet.

| Figure | Limit | tt | slow_cold | fast_hot | fast_hot_low_supply |
|---|---|---|---|---|---|
| Gain at 1 kHz (dB) | 18.5 to 21.5 | 19.91 | 18.74 | 21.14 | 18.74 |
| Upper -3 dB edge (kHz) | 20 or more | 53.9 | 64.0 | 45.8 | 58.0 |
| Lower -3 dB edge at 70 C (Hz) | 20 or less | 9.0 | 7.3 | 11.1 | 8.1 |
| Lower -3 dB edge at 85 C (Hz) | 40 or less | 7.0 | 5.6 | 8.7 | 6.3 |
| Lower -3 dB edge at -40 C and 27 C (Hz, project row) | 20 or less | 10.0 | 8.0 | 12.6 | 9.1 |
| Output noise, 20 Hz to 20 kHz (uVrms) | 1000 (stretch 600) | 388 | 303 | 485 | 379 |
| THD at 0.3 V peak out (dB) | -50 or less | -65.5 | -66.8 | -66.5 | -64.7 |
| Tone gain in transient (dB) | 18.5 to 21.5 | 19.90 | 18.73 | 21.14 | 18.73 |
| Phase margin (deg) | 60 or more | 88.4 | 88.3 | 88.7 | 88.0 |
| Start-up from a 100 us ramp (ms) | 100 or less | 0.64 | 1.12 | 2.03 | 0.41 |
| Supply rejection at 1 kHz (dB) | 40 (stretch) | 49.7 | 50.5 | 48.0 | 47.9 |
| out - vcm at the operating point (mV, project row) | within 20 | 0.13 | 0.04 | 0.88 | 0.68 |
| vcm - 0.4 VDD (mV, project row) | within 10 | 0.18 | 0.15 | 0.22 | 0.13 |
| Operating-point move, gmin 1e-15 against 1e-18 S (mV, project row) | 1 or less | 0.0006 | 0.0005 | 0.0002 | 0.0007 |
| Tone drift still to come (mV, project row) | within 30 | -0.1 | 7.6 | -4.0 | -4.4 |
| Recovery after 5 ms knocks of both signs (ms, project row) | 100 or less | 3.6 | 0.005 | 38.2 | 0.005 |

At tt only: quiescent power 10.85 uW (limit 14), output offset sigma 2.00 mV over 30 fixed-seed mismatch samples (limit 5). The model's gain agreement is not measured, because the model is not written yet.

## Ports of the top cell

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | input | 100 nA sunk from vdd into the block |
| inn | analog | sensor node (virtual ground at 0.4 VDD) |
| out | analog | output, 0.4 VDD at rest, 0.3 V peak full scale |
| settle_n | input | active low, held low through power-up and then driven to VDD |

With settle_n low, lvt PMOS switches short inn to out and vcm to the divider tap. With it high, an NMOS clamp holds the midpoint of the inn-to-out switch pair at vdiv, so every slow node starts at its operating point. The startup bench holds it low until 2 ms after the supply ramp starts (1.9 ms after VDD is valid) and releases it with a 1 us edge through 1 kOhm. Shorter holds were not run. After an overload the output returns within 10 mV by itself, in 38 ms at worst (fast_hot), and settle_n is not needed.

## Use

The project needs ngspice 45, the sky130A kit under `$PDK_ROOT`, Tcl 8.6 with tcllib, GNU make and `signoff`, the sign-off tool of the project. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending.

```
apt-get install tcl8.6 tcllib make patch
make test
```

`make test` runs our own tests (`tclsh tests/run.tcl`, whose last line is `N passed, N failed`) and then `signoff run` on every configuration in signoff/. `make sim` runs every bench at typical (CORNER=tt VDD=1.8 TEMP=27) and prints each figure. Another point is given as, for example, `make sim CORNER=ss VDD=1.62 TEMP=-40`. RES and CAP follow the specification's corner of that process (ss high, ff low, others nominal) unless they are given, and a corner, supply or temperature outside the specification is refused before anything is written.

## Open items

signoff/pending lists what is not met or not built, and CI prints it. At present:

- The core layout, its extraction and the extracted benches, the real-number model and its bench, the sweeps and the datasheet are not built.
- The planted faults for the model and the layout wait for those parts.
- The headroom print of every device and the crossing runs of each block are not committed benches yet.

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block (bias, OTA, feedback network, common-mode reference) and the top cell |
| benches/ | ngspice decks, the sensor model and the bench-side well diodes and wire loads |
| tools/ | the measurement code behind the benches and the runner behind `make sim` |
| tests/ | tests of the measurement code and the runner, their cases and the planted faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
