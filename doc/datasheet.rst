popbalun datasheet
==================

popbalun is a wideband balun-LNA for SKY130 that calibrates its own noise cancellation at start-up. It
takes a single-ended 50 ohm input from 0.2 to 2 GHz and drives a differential output into a mixer. A
common-gate (CG) device terminates the source, and a common-source (CS) device, AC-coupled from the same
input node, senses the CG device's channel noise and cancels it at the differential output. Cancellation
and balance hold only while the two paths have equal gain. When en rises, a 6-bit successive-approximation
search therefore trims the CS bias until the peak-to-peak amplitudes of a -20 dBm, 300 MHz tone at the two
outputs match, and then freezes the code.

::

   rfin ──┬── M1 (CG) ── R1 ── vdd      xcg ── out_buffer ── outp ──┬── 1 pF (mixer)
          │   sink M3                                               └── peak_detector ──┐
          └── Cc ── M2 (CS) ── R2 ── vdd  xcs ── out_buffer ── outn ──┬── 1 pF (mixer)  │
                    └ Rb ← cs_bias ← trim_dac (6 b) ← bias          └── peak_detector ──┤
                                                                                        ▼
   clk ── clock_buffer ──────────────── clock gate ── comparator (preamplifier, StrongARM)
   en ───────────────────── sar (6-bit search) ◄── decision ; code[5:0] ──► trim_dac

Every analog block is a transistor-level ngspice subcircuit on the PDK's nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1. The search is synthesisable SystemVerilog, co-simulated through d_cosim
and Verilator, and the PDK's sky130_fd_sc_hd cells buffer its outputs and gate the comparator's clock.
The CS bias holds a replica of M2 at M2's own drain voltage through a folded-cascode amplifier, so M2
carries nine times the trim DAC's current at every code. Every analog block but the clock buffer is
drawn: lna_core (the CG and CS stages with their loads interdigitated in common centroid), the output
buffers, the trim DAC (a common-centroid array of unit sources with dummies), the detector pair (the
two detectors mirrored), the comparator with its preamplifier, the bias and the CS bias.

.. figure:: lna_core_layout.png
   :width: 100%

   Layout of lna_core, 19 648 um2, from layout/plot_layout.py on the GDS that layout/lna_core.tcl
   draws. The run ``signoff run signoff/lna_core.toml`` at commit c7f6d44 passes DRC and LVS on it.

Each drawn block passes DRC (KLayout and Magic) and LVS in its own configuration, with one row on the
block alone from its extraction (``signoff run signoff/BLOCK.toml`` at commit c7f6d44; the plots of
every layout are doc/BLOCK_layout.png):

==========  =========  ==================================================  =============  =================
Block       Area um2   Row                                                 Limit          Worst
==========  =========  ==================================================  =============  =================
lna_core    19 648     core gain at 1 GHz into the buffers' inputs         >= 20 dB       21.3 dB (ss_hot)
out_buffer  4 287      output pole into 1 pF                               >= 4 GHz       5.23 GHz (ss_hot)
trim_dac    3 077      smallest step over the 63 codes, in mean steps      >= 0.5         0.976 (ss_hot)
detectors   17 577     difference of the two averages, no mismatch         <= 0.5 mV      0.002 mV (ff_cold)
comparator  9 590      input offset, no mismatch                           <= 0.5 mV      0.047 mV (ss_cold)
bias        5 165      settling of the sink current from en                <= 500 ns      337 ns (ss_cold)
cs_bias     5 868      spread of xcs minus the replica's drain             <= 35 mV       6.5 mV (ss_cold)
==========  =========  ==================================================  =============  =================

Ports
-----

=========  =========  ============================================================================
Port       Direction  Description
=========  =========  ============================================================================
rfin       input      50 ohm RF input, 0.2 to 2 GHz. Its DC level is set by the CG stage (0.58 V at
                      ss_hot to 0.85 V at ff_cold), so the source must be AC-coupled off chip
                      through at most 100 pF. The 200 fF pad is outside the IP.
outp       output     CG path output, for a 1 pF mixer input
outn       output     CS path output, for a 1 pF mixer input
clk        input      10 MHz calibration clock, CMOS levels
en         input      High enables the bias and starts the calibration. Low powers the IP down and
                      resets the search asynchronously to code 32. The release of the reset is
                      synchronised to clk.
done       output     High once the code is frozen
vdd, vss   supply     1.62 to 1.98 V
=========  =========  ============================================================================

Operation
---------

After en rises, the bias starts from en itself and the search counts rising edges of clk:

=====================  ================================================================================
Rising edges after en  Action
=====================  ================================================================================
0 to 2                 the reset is released through two flip-flops
2 to 5                 wait for the bias, the input DC block, the LNA and the detectors to settle; the
                       CS bias's replica is a diode until edge 4, then its amplifier takes over
5 + 2k, k = 0 to 5     trial bit 5 - k is set, and the DAC and the CS gate bias step
6.5 + 2k               the comparator is strobed on the falling edge
7 + 2k                 the bit is kept while outn is still the smaller output, and the next trial is set
17                     done is asserted, the code is frozen and the comparator's clock is gated off
=====================  ================================================================================

Each bit takes two clock cycles, so the detectors have 150 ns to settle. In the start-up testbench,
where en rises 50 ns before a rising edge of the 10 MHz clock, done rose 1.75 us after en at every
corner. Another phase of en against the clock moves that time within one clock period. The search needs
the 300 MHz tone at rfin until done. Without a tone it decides on offsets alone and the frozen code is
meaningless. Without a clock the code stays at 32 and done stays low.

Power-up
~~~~~~~~

en must be held low until vdd is within its range, because the search has no power-on reset. With en
tied to vdd while the supply rises, the search can freeze a random code and assert done. done is not
valid while vdd ramps (it reached 0.46 V during the 100 ns ramp of the start-up testbench at tt), so it
should be read only while en is high.

Operating conditions
--------------------

======================================  ===============================================
Condition                               Value
======================================  ===============================================
supply, vdd                             1.62 to 1.98 V
temperature                             -40 to 85 C
source                                  50 ohm, through a 200 fF pad and at most 100 pF
load                                    1 pF on each of outp and outn
calibration clock                       10 MHz, through 50 ohm and the pad in every testbench
calibration tone                        -20 dBm available at 300 MHz, from en until done
======================================  ===============================================

The electrical characteristics are given at four corners:

========  =======  ========  ===========  =====================
Corner    Process  vdd (V)   Temp (C)     Resistors, capacitors
========  =======  ========  ===========  =====================
tt        tt       1.8       27           typical
ss_hot    ss       1.62      85           high
ss_cold   ss       1.62      -40          high
ff_cold   ff       1.98      -40          low
========  =======  ========  ===========  =====================

Electrical characteristics
--------------------------

The figures come from two kinds of run, named in each table's Run column:

- sign-off, extracted: the sign-off run ``signoff run signoff/popbalun.toml`` on a clean clone at commit
  c7f6d44;
- plots, extracted: the runs of ``benches/plots.toml`` behind ``make plots`` (section Plots).

In both, every analog block but the clock buffer is extracted from its layout with parasitic
capacitance, and the clock buffer and the kit's cells are simulated from their netlists. No figure in these tables comes from the model. Min and max are over the four corners, with
the corner that gave each in parentheses, and the typical figure is at tt.

Noise figure is referred to a 290 K source at every corner. ngspice has no periodic noise analysis, so
every noise figure is an estimate from .noise at a static code with clk held low. After done the
comparator is no longer strobed, but the clock buffer keeps switching, and its share is not in these
figures.

Amplifier at the code that the search reaches (trim testbench: .ac at 300 MHz on all 64 codes, the
detector-and-comparator offset run and the search, then .ac and .noise at the reached code):

==================================================  ===============  =====  ===============  =========  ==============  ===================
Parameter                                           Min              Typ    Max              Limit      Status          Run
==================================================  ===============  =====  ===============  =========  ==============  ===================
reached code                                        42 (ff_cold)     63     63 (tt)          8 to 56    7 codes above   sign-off, extracted
differential gain at 1 GHz, rfin to the loads (dB)  18.20 (ss_hot)   19.42  20.05 (ff_cold)  >= 14 dB   met             sign-off, extracted
S11, worst from 0.3 to 1.5 GHz (dB)                 -10.16 (ff_cold) -9.50  -8.84 (ss_hot)   <= -8 dB   met             sign-off, extracted
noise figure at 1 GHz after trim (dB)               3.21 (ff_cold)   3.93   5.03 (ss_hot)    <= 5 dB    unmet, pending  sign-off, extracted
noise figure at 1 GHz after trim, tt only (dB)                       3.93                    <= 3.5 dB  unmet, stretch  sign-off, extracted
noise figure at 1 GHz before trim, code 32 (dB)     3.36 (ff_cold)   4.35   5.34 (ss_hot)    none                       sign-off, extracted
imbalance at 300 MHz after trim, .ac (dB)           0.019 (ss_cold)  0.111  0.111 (tt)       none                       sign-off, extracted
imbalance at 300 MHz before trim, code 32 (dB)      1.23 (ff_cold)   1.89   1.89 (tt)        none                       sign-off, extracted
CS amplitude change, code 32 to 0 (%)               -73.2 (ff_cold)  -69.5  -69.5 (tt)       <= -20 %   met             sign-off, extracted
CS amplitude change, code 32 to 63 (%)              22.8 (tt)        22.8   32.8 (ff_cold)   >= 20 %    met             sign-off, extracted
smallest rise of the CS amplitude per code (%)      0.22 (ss_hot)    0.25   0.57 (ss_cold)   >= 0.01 %  met             sign-off, extracted
==================================================  ===============  =====  ===============  =========  ==============  ===================

The 8 to 56 range of the reached code is a design target that leaves trim range at both ends. It is
not a locked row. At tt the search ends at code 63, the DAC's top, with 0.11 dB left between the
amplitudes (design notes, Balance at the DAC's top code at tt); with only the core extracted it ended at
57. The noise figure at ss_hot is 0.03 dB over its limit (section Open items).

Note that the search sets balance, not the lowest noise figure. Cancelling the CG noise at 1 GHz needs
more CS gain than balancing the amplitudes at 300 MHz does, and at every corner the balance code lies
above 32, so the search lowers the noise figure by 0.15 to 0.42 dB against code 32.

Across the band at the reached code (response testbench, tt and ss_hot only, on a 10 MHz grid):

==============================================  =====  ======  ================================  ================
Parameter                                       tt     ss_hot  Row of the specification          Run
==============================================  =====  ======  ================================  ================
differential gain at 0.2 GHz (dB)               21.90  21.63                                     plots, extracted
differential gain at 2 GHz (dB)                 15.36  13.17                                     plots, extracted
-3 dB frequency from the gain at 0.1 GHz (GHz)  1.12   0.86                                      plots, extracted
S11, worst from 0.2 to 2 GHz (dB)               -8.04  -7.40   none, its band is 0.3 to 1.5 GHz  plots, extracted
noise figure, least from 0.2 to 2 GHz (dB)      3.86   4.85    none, its point is 1 GHz          plots, extracted
noise figure, greatest from 0.2 to 2 GHz (dB)   4.68   6.13    none, its point is 1 GHz          plots, extracted
==============================================  =====  ======  ================================  ================

The specification holds gain and noise figure at 1 GHz and S11 from 0.3 to 1.5 GHz only. Toward 2 GHz
the gain falls below 14 dB at ss_hot, and S11 rises above -8 dB at ss_hot (-8.04 dB at worst at tt).

Whole circuit, start-up transient (supply and en edges, the 10 MHz clock and the tone, the search through
d_cosim; amplitudes are the 300 MHz fundamentals after done):

===================================================  ================  ======  ===============  ==============  ======  ===================
Parameter                                            Min               Typ     Max              Limit           Status  Run
===================================================  ================  ======  ===============  ==============  ======  ===================
reached code                                         43 (ff_cold)      57      57 (tt)                                  sign-off, extracted
imbalance at 300 MHz after calibration (dB)          0.028 (tt)        0.028   0.174 (ss_cold)  <= 0.8 dB       met     sign-off, extracted
calibration time from en (us)                        1.7504 (ff_cold)  1.7505  1.7508 (ss_cold)  <= 2 us        met     sign-off, extracted
differential gain at 300 MHz after calibration (dB)  20.66 (ss_cold)   21.23   21.30 (ff_cold)  >= 14 dB        met     sign-off, extracted
supply power after calibration (mW)                  14.0 (ss_cold)    21.5    24.2 (ff_cold)   <= 40 mW at tt  met     sign-off, extracted
change of M2's current in the 50 ns before the       0.19 (tt)         0.19    0.45 (ff_cold)   <= 0.5 %        met     sign-off, extracted
bit-5 strobe (%)
===================================================  ================  ======  ===============  ==============  ======  ===================

The power limit is set at typical only. The start-up's codes lie 3 to 6 below trim's at tt, ss_hot and
ss_cold and 1 above at ff_cold. Trim searches on
small-signal amplitudes and the start-up on the -20 dBm tone, at which the two paths' gains differ from
the small-signal ratio by about 0.2 dB (design notes, Trim against start-up code), and M2's current
still lags each code step a little at the strobe (design notes, Settling after a code step).

Mismatch, 30 fixed-seed samples at ss_hot (trim testbench: each sample's own 64-code sweep, offset run
and search):

=================================================  =================  ===========  ======  ===================
Parameter                                          Result             Limit        Status  Run
=================================================  =================  ===========  ======  ===================
samples within the gain and 0.8 dB imbalance rows  30 of 30           at least 28  met     sign-off, extracted
detector-and-comparator offset, sigma              1.57 mV            <= 2.75 mV   met     sign-off, extracted
imbalance at 300 MHz after the search              0.003 to 0.227 dB                       sign-off, extracted
imbalance at 300 MHz before the search, code 32    1.25 to 1.97 dB                         sign-off, extracted
reached code                                       45 to 53                                sign-off, extracted
differential gain at 1 GHz                         17.87 to 18.60 dB                       sign-off, extracted
noise figure at 1 GHz after the search             4.93 to 5.12 dB                         sign-off, extracted
noise figure at 1 GHz before the search, code 32   5.19 to 5.50 dB                         sign-off, extracted
=================================================  =================  ===========  ======  ===================

The specification judges the noise figure at the corners, not over the samples. Over the 30 samples at
ss_hot it exceeds 5 dB in some of them, by up to 0.12 dB.

Stability, bias and linearity (mu is the least from 10 MHz to 10 GHz, and the IIP3 testbench sends two
tones of -30 dBm at 1 and 1.01 GHz):

==============================================  ==============  =====  ===============  =========  ============  ===================
Parameter                                       Min             Typ    Max              Limit      Status        Run
==============================================  ==============  =====  ===============  =========  ============  ===================
Edwards-Sinsky mu, codes 0, 32 and 63           1.131 (ss_hot)  1.149  1.194 (ff_cold)  >= 1       met           sign-off, extracted
bias start-up from en (ns)                      276 (ff_cold)   339    444 (ss_cold)    <= 500 ns  met           sign-off, extracted
loop gain of the bias's positive feedback (dB)  -6.40 (ss_hot)  -6.28  -6.22 (ff_cold)  <= -3 dB   met           sign-off, extracted
phase margin of the CS bias loop, codes 0, 32,  56.0 (ss_cold)  65.2   67.3 (ss_hot)    >= 45      met           sign-off, extracted
and 63 (degrees)
supply current with en low (uA)                 1.8 (ss_cold)   4.9    5.6 (ff_cold)    <= 50 uA   met           sign-off, extracted
IIP3 at 1 GHz, code 32, tt only (dBm)                           -0.3                    >= -8 dBm  met, stretch  sign-off, extracted
==============================================  ==============  =====  ===============  =========  ============  ===================

Open items
----------

One row of the specification is unmet and stands in the pending list: the noise figure at 1 GHz after
calibration reads 5.03 dB at ss_hot against 5 dB with every block extracted (4.99 dB with only the core
extracted). The output buffers' coupling plates put 28.5 fF from each buffer's gate to vss, which loads
the core's drains, and the extracted detectors' offset ends the search one code lower (design notes,
Noise figure at ss_hot, attempt 7). Two items of the project's own stand in the pending list too:

- At ss_hot_passives_low (ss, 1.62 V, 85 C, resistors and capacitors low), a crossing outside the
  sign-off corners, the CS amplitude spans +19.96% from code 32 to code 63 and its top step falls by
  0.14% (schematic with the layout estimate), because M2 leaves saturation at code 63.
- The CS bias loop also holds in a latched state with vbias near 1 V and M2 in triode. The start-up
  avoids it through the replica's diode phase, and the static testbenches reach the regulated state by a
  nodeset. A detector that returns the replica to its diode connection is not built.

Noise model
-----------

The Python model of errors and noise (popbalun/model.py) sums the noise-factor terms of the CG device,
the sink, the CS device with Rb, both loads and the residual of path-gain mismatch, and adds the buffers
by Friis. Its parameters come from block runs of the ``model`` testbench at the same corner and code. In
the sign-off run at commit c7f6d44 at tt it reads 3.80 dB against the transistors' 3.93 dB at the code
the search reaches (63), an error of 0.13 dB against the 0.5 dB limit. The model has no capacitances, so it reads low
toward the band edges.

The model's records are made by ``make records-model`` on lna_core's schematic, and doc/model_records.rst
gives each command. They were made on the design before the CS bias block and the redrawn core (commit
2c5f351) and have not been rerun:

- Over the 64 codes at tt the model's noise figure falls from 5.44 dB at code 0 to 4.63 dB at the
  reached code, and the transistors' from 6.16 to 4.83 dB.
- Over 1000 draws (seed 20261223) of a path-gain error from the 30-sample sigma (0.19 dB at tt,
  0.16 dB at ss_hot) and a comparator offset of sigma 2.75 mV, the imbalance after the search has a
  median of 0.10 dB and a largest of 0.50 dB at tt (0.09 and 0.48 dB at ss_hot). Every draw is within
  0.8 dB.
- From 0.2 to 2 GHz at tt the model reads 0.12 to 0.72 dB below the transistors, which give 4.80 to
  5.40 dB (5.58 to 6.49 dB at ss_hot).

Calibration logic
-----------------

The search is checked at one corner by its own testbenches (``logic`` and ``flow`` in the sign-off run at
commit c7f6d44):

================================================================  ======  =========
Figure                                                            Limit   Result
================================================================  ======  =========
failed checks of the Verilator testbench                          0       0
outputs left unknown in the Icarus reset test                     0       0
violations after the stock OpenROAD flow on sky130hd              0       0
worst setup slack, slow and fast Liberty, 5% derate (ns)          >= 0    9.99
worst hold slack, slow and fast Liberty, 5% derate (ns)           >= 0    0.098
================================================================  ======  =========

The flow's own LVS target fails as installed and is not run, so the routed search has no LVS.

Plots
-----

The plots are made by ``make plots`` from the runs of ``benches/plots.toml``, which simulates every
analog block but the clock buffer extracted from its layout, as the sign-off does. Each run is
one testbench at one corner: ``signoff sim benches/plots.toml response --corner tt`` and
``--corner ss_hot`` (trim's search, then .ac and .noise sweeps at the code it reaches), and
``signoff sim benches/plots.toml startup --corner tt``. Each run's folder is under build/check/plots.

The plot runs repeat the sign-off's figures. The response runs reach codes 63 and 48 at tt and ss_hot,
as the sign-off's trim does, with the same gain, S11 and noise figure at 1 GHz, and the startup run at tt
reaches code 57 with the same imbalance (0.028 dB) and calibration time. The plots were drawn from these
runs, whose circuits and testbenches are those of the sign-off run at c7f6d44.

.. figure:: gain_s11.png
   :width: 80%

   Differential gain from rfin to the 1 pF loads, and S11, against frequency at the code that trim's
   search reaches, at tt and ss_hot. Run: response testbench of benches/plots.toml, every block extracted.

.. figure:: noise_figure.png
   :width: 80%

   Noise figure against frequency at the reached code, at tt and ss_hot, from .noise. Run: response
   testbench of benches/plots.toml, every block extracted.

.. figure:: trim_characteristic.png
   :width: 80%

   300 MHz amplitudes of outp and outn against the trim code at tt, from .ac scaled to the -20 dBm tone,
   with the codes the search tries and the code it reaches. Run: response testbench of
   benches/plots.toml at tt, every block extracted.

.. figure:: startup.png
   :width: 80%

   Start-up at tt: en, done, the code and both outputs, from the whole-circuit transient with the search
   in d_cosim, and the last 10 ns of both outputs. The code reads 62 for 17 ps at 1.65 us and 59 for
   30 ps at 1.85 us, between one bit rising and the bit above falling. done rises to 0.46 V while vdd
   ramps, before en. Run: startup
   testbench of benches/plots.toml at tt, every block extracted.
