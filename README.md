# popbalun

popbalun is a wideband balun-LNA for SKY130 that calibrates its own noise cancellation at start-up. It takes a single-ended 50 ohm input from 0.2 to 2 GHz and drives a differential output into the mixer of a multi-band receiver. A common-gate (CG) device terminates the source, and a common-source (CS) device, AC-coupled from the same input node, cancels the CG device's channel noise at the differential output. Cancellation and balance hold only while the two paths have equal gain, so at enable a 6-bit successive-approximation search trims the CS bias until the peak-to-peak amplitudes of a -20 dBm, 300 MHz tone at the two outputs match.

```
 rfin ──┬── M1 (CG) ── R1 ── vdd       xcg ── out_buffer ── outp ──┬── 1 pF (mixer)
        │   sink M3                                                └── peak_detector ──┐
        └── Cc ── M2 (CS) ── R2 ── vdd  xcs ── out_buffer ── outn ──┬── 1 pF (mixer)    │
                  └ Rb ← cs_bias ← trim_dac (6 b) ← bias           └── peak_detector ──┤
 clk ── clock_buffer ─────────────────────────────── clock gate ── comparator ◄─────────┘
 en ──────────────────────────────── sar (SystemVerilog, d_cosim) ◄── decision ; code[5:0] ──► trim_dac
```

Every block is a hand-written ngspice subcircuit in `design/` on the kit's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1. The CS bias (cs_bias) holds a replica of M2 at M2's own drain voltage through a folded-cascode amplifier, so M2 carries nine times the trim DAC's current at every code and its gain keeps following the code. The search is synthesisable SystemVerilog in `rtl/`, co-simulated in ngspice through d_cosim and Verilator. The kit's sky130_fd_sc_hd cells buffer the logic's outputs and gate the comparator's clock.

## Results

All figures below come from `signoff run signoff/popbalun.toml` as `.ci/run` runs it on a clean clone, with every analog block but the clock buffer extracted from its drawn layout (parasitic capacitance) and the clock buffer and the kit's cells from their netlists, at the corners tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 85 C, resistors and capacitors high), ss_cold (ss, 1.62 V, -40 C, high) and ff_cold (ff, 1.98 V, -40 C, low). The worst corner is named. The tables spec/table.md and spec/values.csv in build/signoff/popbalun/ hold every value of the latest run.

| Figure | Limit | Result | Corner | Bench |
|---|---|---|---|---|
| Differential gain at 1 GHz, input node to the 1 pF loads | at least 14 dB | 18.6 dB | ss_hot | trim |
| S11, 0.3 to 1.5 GHz | at most -8 dB | -8.84 dB | ss_hot | trim |
| Noise figure at 1 GHz after calibration | at most 5 dB | 5.43 dB (unmet, pending) | ss_hot | trim |
| Noise figure at 1 GHz after calibration, typical (stretch) | at most 3.5 dB | 4.57 dB (unmet, stretch) | tt | trim |
| Noise figure at 1 GHz at code 32, before calibration | no limit | 3.69 to 5.69 dB | all | trim |
| Imbalance at 300 MHz at code 32, before calibration | no limit | 1.16 to 1.86 dB | all | trim |
| Imbalance at 300 MHz after calibration | at most 0.8 dB | 0.074 dB | ss_hot | startup |
| Calibration time from enable | at most 2 us | 1.75 us | ss_hot | startup |
| Differential gain at 300 MHz after calibration | at least 14 dB | 20.7 dB | ss_cold | startup |
| Supply power | at most 40 mW | 20.8 mW | tt | startup |
| Mismatch yield, 30 samples | at least 28 of 30 | 30 of 30 | ss_hot | trim |
| Detector and comparator offset sigma, 30 samples | at most 2.75 mV | 1.57 mV | ss_hot | trim |
| CS amplitude from code 32 to code 0 | at most -20% | -73.4% | ff_cold | trim |
| CS amplitude from code 32 to code 63 | at least +20% | +34.7% | ff_cold | trim |
| Smallest CS amplitude step between codes (project row) | above zero | +0.58% | ff_cold | trim |
| Peak memory of one trim run (project row) | at most 600 MB | 551 MB | tt | trim |
| Edwards-Sinsky mu, codes 0, 32, 63 | at least 1 | 1.13 | ss_hot | stability |
| Bias start-up | at most 500 ns | 449 ns | ss_cold | bias_start |
| Bias loop gain | at most -3 dB | -6.2 dB | ff_cold | bias_loop |
| CS bias loop phase margin, codes 0, 32, 63 (project row) | at least 45 deg | 54.2 deg | tt | cs_bias_loop |
| M2's current drift before the bit-5 strobe (project row) | at most 0.5% | 0.34% | ff_cold | startup |
| CS bias loop's return from vbias at 1 V with both drains at ground, codes 0, 32, 63 (project row) | at most 2 us | 1.17 us | ss_cold | cs_bias_recover |
| Supply current with en low (project row) | at most 50 uA | 5.6 uA | ff_cold | standby |
| IIP3 at 1 GHz, code 32 (stretch) | at least -8 dBm | -1.2 dBm | tt | iip3 |
| Noise model against the transistors, noise figure at 1 GHz | within 0.5 dB | 0.09 dB | tt | model |

The figures are from the sign-off run on a clean clone at commit d804b1a, except trim at tt, ss_cold and ff_cold, which timed out in that run while other runs loaded the machine, and the model bench, which was still running when the run was stopped before its planted faults; those come from `signoff sim signoff/popbalun.toml trim --corner tt,ss_cold,ff_cold` and `signoff sim signoff/popbalun.toml model --corner tt` on the same clone. The noise figure at ss_hot is 0.43 dB over its limit: M2 runs at L = 0.18 um so that the CS gain keeps rising through the DAC's range at the fast and hot corners, which raised it from 5.03 dB (design notes, CS gain capped at the fast and hot corners). It stands in `signoff/pending`. The trim bench reaches codes 46, 47, 45 and 42 at tt, ss_hot, ss_cold and ff_cold, and the start-up 45, 45, 44 and 42.

Every drawn block has a configuration of its own in signoff/, of kind analog at the same four corners, which runs DRC in KLayout and Magic, LVS, and one row on that block alone from a bench of its own on its extraction (`make signoff` runs them all; figures from `signoff run signoff/BLOCK.toml` on a clean clone at commit d804b1a for lna_core and cs_bias, and from the CI run at commit c7f6d44 for the other blocks, unchanged since):

| Block | Area | Row | Limit | Worst result | Bench |
|---|---|---|---|---|---|
| lna_core | 19648 um2 | core gain at 1 GHz into the buffers' inputs | at least 20 dB | 21.6 dB, ss_hot | core_gain |
| out_buffer | 4287 um2 | output pole into 1 pF | at least 4 GHz | 5.23 GHz, ss_hot | buffer_gain |
| trim_dac | 3077 um2 | smallest step over the 63 codes, in mean steps | at least 0.5 | 0.976, ss_hot | dac_steps |
| detectors | 17577 um2 | difference of the two averages with no mismatch | at most 0.5 mV | 0.002 mV, ff_cold | detector_offset |
| comparator | 9590 um2 | input offset with no mismatch | at most 0.5 mV | 0.047 mV, ss_cold | comparator_offset |
| bias | 5165 um2 | settling of the sink current from en | at most 500 ns | 337 ns, ss_cold | bias_settle |
| cs_bias | 8268 um2 | spread of xcs minus the replica's drain, xcs from 0.6 to 1.5 V | at most 35 mV | 15.3 mV, ss_cold | cs_bias_track |

The clock buffer stays a schematic of kit cells. The planted layout faults, a unit of R1's load strapped to R2 in lna_core and a unit of the DAC's MSB wired to its LSB, are refused by LVS in the blocks' own configurations.

signoff/crossings.toml holds the whole-circuit start-up at the fast and hot crossings of the operating ranges, ff at 85 C with low resistors and capacitors at 1.62 V (ff_hot) and at 1.98 V (ff_hot_high_supply), to the 0.8 dB imbalance row, since none of the four sign-off corners is fast and hot. On a clean clone at commit d804b1a it reads 0.034 dB and 0.057 dB (SIGNOFF PASS).

The crossings of the operating ranges, the headroom run and the cold-corner mismatch runs are records outside CI, in doc/corners.rst (`make records`). The noise model's records (noise figure against imbalance over the 64 codes, the search over 1000 mismatch draws and noise figure from 0.2 to 2 GHz) are in doc/model_records.rst (`make records-model`). doc/corners.rst was made on the design at commit d804b1a with `python3 benches/records.py 8 --reuse trim:4,startup:8 --skip trim_mismatch,noise_breakdown,tone_balance`: trim and the start-up over the crossings and the grid, stability, the bias runs and the headroom run are rerun, and the cold-corner mismatch runs (60 trim runs), the noise breakdown and the search on the large-signal amplitudes were left out of that record for want of machine time, which its Problems section lists. doc/model_records.rst was made on the design before the CS bias block and the redrawn core (commit 2c5f351) and has not been rerun since. The attempts on the noise figure, with their runs at the four corners and at ss_hot_passives_low, are in doc/design_notes.rst. The datasheet is doc/datasheet.rst.

The search has its own rows, at one corner, from `make logic`:

| Figure | Limit | Result | Bench |
|---|---|---|---|
| Failed checks of the Verilator bench (every balance point, offsets of both signs, short en pulses, no clock) | 0 | 0 | logic |
| Outputs left unknown in the Icarus reset test | 0 | 0 | logic |
| Router, antenna, KLayout DRC and electrical violations after the stock OpenROAD flow | 0 | 0 | flow |
| Worst setup slack, slow and fast Liberty, 5% derate | at least 0 ns | 9.99 ns | flow |
| Worst hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.096 ns | flow |

The flow stops at the stock DRC. Its own LVS target fails as installed and is not run, so the routed search has no LVS.

What is not met or not built yet stands in `signoff/pending`, which CI prints.

## Set-up

The machine needs ngspice 45 with Verilator for d_cosim, Icarus Verilog, Yosys and OpenROAD with its stock flow (ORFS) in `$FLOW_HOME`, Magic, Netgen and KLayout for the layout, Python 3.11 and the sign-off command `signoff`. `signoff` is a tool that this project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off.

On a fresh clone, this builds the search library and a Python environment, then runs the whole-circuit start-up at typical and prints the reached code, gain, imbalance, calibration time and power:

    make startup

This builds the same environment and passes the tests of the measurement code:

    make test

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs. With every drawn block extracted, `.ci/run` on a clean clone at commit c7f6d44 took 82 minutes on an 8-core machine: 56 minutes of sign-off benches, most of them trim's 30 mismatch samples and the start-up transients, 22 minutes of planted faults, and the blocks' own configurations.

`make plots` runs the plot testbenches of benches/plots.toml with every drawn block extracted, one testbench and corner at a time, and redraws the plots of the datasheet in doc/. It takes about 50 minutes, most of it in the response run at tt, whose operating point at each of the 64 codes needs gmin or source stepping.

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin | input | 50 ohm RF input, 0.2 to 2 GHz. It sits between 0.58 V (ss_cold) and 0.85 V (ff_cold), 0.72 V at tt, so the source is AC-coupled off chip through 100 pF, the value with which every figure was measured. |
| outp, outn | output | differential output, each for a 1 pF mixer input. outp carries the CG path. |
| clk | input | 10 MHz calibration clock, CMOS levels |
| en | input | high enables the bias and starts the calibration. Low powers the IP down and resets the search (code 32). en must be held low until vdd is within its range, because the search has no power-on reset. |
| done | output | high once the code is frozen |
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C |

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | one SPICE subcircuit per block, and popbalun.spice, which wires them |
| layout/ | one Magic Tcl script a drawn block on shared procedures (`make layout`), and their plots |
| rtl/ | the search and its d_cosim wrapper |
| flow/ | the stock OpenROAD flow's configuration and SDC for the search, and the script that runs it |
| benches/ | ngspice decks and Python bench scripts |
| popbalun/ | Python measurement code (raw files, noise figure, tones, S-parameters, search emulation), the noise model, and the testbench library that the benches share (the amplifier testbench and trim deck, the model's block runs, the ngspice runner, the plot runs) |
| signoff/ | the limits, the cell list, the configurations of the whole IP and of each drawn block, and the pending list |
| tests/ | pytest cases, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | datasheet and its plots, design review, design notes, the corner records and the model's records |
