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
carries nine times the trim DAC's current at every code. lna_core (the CG and CS stages with their
loads) is drawn, with the two loads interdigitated in common centroid.

.. figure:: lna_core_layout.png
   :width: 100%

   Layout of lna_core, 19 648 um2, from layout/plot_layout.py on the GDS that layout/lna_core.tcl
   draws. The run ``signoff run signoff/lna_core.toml --only drc,lvs`` at commit 4b50765 passes DRC
   and LVS on it.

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

- sign-off, extracted: the sign-off run ``signoff run signoff/popbalun.toml`` on main at commit 81d3307,
  whose circuit figures the run at commit 1f221c3 repeats, with the model's and the logic's rows;
- plots, extracted: the runs of ``benches/plots.toml`` behind ``make plots`` (section Plots).

In both, lna_core is extracted from its layout with parasitic capacitance, and every other block is
simulated from its schematic. No figure in these tables comes from the model. Min and max are over the four corners, with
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
reached code                                        20 (ff_cold)     31     38 (ss_hot)      8 to 56    within          sign-off, extracted
differential gain at 1 GHz, rfin to the loads (dB)  18.06 (ss_hot)   18.84  19.37 (ff_cold)  >= 14 dB   met             sign-off, extracted
S11, worst from 0.3 to 1.5 GHz (dB)                 -9.54 (ff_cold)  -9.18  -8.37 (ss_hot)   <= -8 dB   met             sign-off, extracted
noise figure at 1 GHz after trim (dB)               3.84 (ff_cold)   4.82   5.69 (ss_hot)    <= 5 dB    unmet           sign-off, extracted
noise figure at 1 GHz after trim, tt only (dB)                       4.82                    <= 3.5 dB  unmet, stretch  sign-off, extracted
noise figure at 1 GHz before trim, code 32 (dB)     3.67 (ff_cold)   4.81   5.79 (ss_hot)    none                       sign-off, extracted
imbalance at 300 MHz after trim, .ac (dB)           0.015 (ss_hot)   0.042  0.098 (ff_cold)  none                       sign-off, extracted
imbalance at 300 MHz before trim, code 32 (dB)      0.089 (tt)       0.089  1.59 (ff_cold)   none                       sign-off, extracted
CS amplitude change, code 32 to 0 (%)               -86.7 (ss_hot)   -86.6  -85.0 (ss_cold)  <= -20 %   met             sign-off, extracted
CS amplitude change, code 32 to 63 (%)              22.4 (ff_cold)   32.8   32.8 (ss_hot)    >= 20 %    met             sign-off, extracted
smallest rise of the CS amplitude per code (%)      0.37 (ff_cold)   0.57   0.57 (tt)        >= 0.01 %  met             sign-off, extracted
==================================================  ===============  =====  ===============  =========  ==============  ===================

The 8 to 56 range of the reached code is a design target that leaves trim range at both ends. It is
not a locked row. The noise figure row is missed at ss_hot after three recorded attempts, as the design
notes give under Noise figure at ss_hot, and it stays printed as unmet.

Note that the search sets balance, not the lowest noise figure. Cancelling the CG noise at 1 GHz needs
more CS gain than balancing the amplitudes at 300 MHz does. At ss_hot the search raises the code to 38
and the noise figure falls by 0.10 dB, while at ff_cold it lowers the code to 20 and the noise figure
rises by 0.17 dB.

Across the band at the reached code (response testbench, tt and ss_hot only, on a 10 MHz grid):

==============================================  =====  ======  ================================  ================
Parameter                                       tt     ss_hot  Row of the specification          Run
==============================================  =====  ======  ================================  ================
differential gain at 0.2 GHz (dB)               21.04  20.97                                     plots, extracted
differential gain at 2 GHz (dB)                 14.84  13.35                                     plots, extracted
-3 dB frequency from the gain at 0.1 GHz (GHz)  1.19   1.00                                      plots, extracted
S11, worst from 0.2 to 2 GHz (dB)               -7.70  -6.97   none, its band is 0.3 to 1.5 GHz  plots, extracted
noise figure, least from 0.2 to 2 GHz (dB)      4.77   5.56    none, its point is 1 GHz          plots, extracted
noise figure, greatest from 0.2 to 2 GHz (dB)   5.54   6.72    none, its point is 1 GHz          plots, extracted
==============================================  =====  ======  ================================  ================

The specification holds gain and noise figure at 1 GHz and S11 from 0.3 to 1.5 GHz only. Toward 2 GHz
the gain falls below 14 dB at ss_hot, and S11 rises above -8 dB at both corners.

Whole circuit, start-up transient (supply and en edges, the 10 MHz clock and the tone, the search through
d_cosim; amplitudes are the 300 MHz fundamentals after done):

===================================================  ================  ======  ===============  ==============  ======  ===================
Parameter                                            Min               Typ     Max              Limit           Status  Run
===================================================  ================  ======  ===============  ==============  ======  ===================
reached code                                         19 (ff_cold)      29      35 (ss_hot)                              sign-off, extracted
imbalance at 300 MHz after calibration (dB)          0.015 (ss_hot)    0.048   0.127 (ff_cold)  <= 0.8 dB       met     sign-off, extracted
calibration time from en (us)                        1.7504 (ff_cold)  1.7505  1.7507 (ss_hot)  <= 2 us         met     sign-off, extracted
differential gain at 300 MHz after calibration (dB)  20.13 (ss_cold)   20.60   20.60 (tt)       >= 14 dB        met     sign-off, extracted
supply power after calibration (mW)                  13.5 (ss_cold)    20.1    23.3 (ff_cold)   <= 40 mW at tt  met     sign-off, extracted
===================================================  ================  ======  ===============  ==============  ======  ===================

The power limit is set at typical only. The start-up's codes lie 1 to 3 below trim's, because trim
searches on small-signal amplitudes and the start-up on the -20 dBm tone, at which the ratio of the two
paths' gains differs from the small-signal ratio by about 0.2 dB (design notes, Trim against start-up
code).

Mismatch, 30 fixed-seed samples at ss_hot (trim testbench: each sample's own 64-code sweep, offset run
and search):

=================================================  =================  ===========  ======  ===================
Parameter                                          Result             Limit        Status  Run
=================================================  =================  ===========  ======  ===================
samples within the gain and 0.8 dB imbalance rows  30 of 30           at least 28  met     sign-off, extracted
detector-and-comparator offset, sigma              2.44 mV            <= 2.75 mV   met     sign-off, extracted
imbalance at 300 MHz after the search              0.004 to 0.247 dB                       sign-off, extracted
imbalance at 300 MHz before the search, code 32    0.43 to 0.97 dB                         sign-off, extracted
reached code                                       34 to 41                                sign-off, extracted
differential gain at 1 GHz                         17.67 to 18.36 dB                       sign-off, extracted
noise figure at 1 GHz after the search             5.63 to 5.78 dB                         sign-off, extracted
noise figure at 1 GHz before the search, code 32   5.70 to 5.89 dB                         sign-off, extracted
=================================================  =================  ===========  ======  ===================

Stability, bias and linearity (mu is the least from 10 MHz to 10 GHz, and the IIP3 testbench sends two
tones of -30 dBm at 1 and 1.01 GHz):

==============================================  ==============  =====  ===============  =========  ============  ===================
Parameter                                       Min             Typ    Max              Limit      Status        Run
==============================================  ==============  =====  ===============  =========  ============  ===================
Edwards-Sinsky mu, codes 0, 32 and 63           1.150 (ss_hot)  1.168  1.216 (ff_cold)  >= 1       met           sign-off, extracted
bias start-up from en (ns)                      229 (ff_cold)   274    348 (ss_cold)    <= 500 ns  met           sign-off, extracted
loop gain of the bias's positive feedback (dB)  -6.40 (ss_hot)  -6.28  -6.22 (ff_cold)  <= -3 dB   met           sign-off, extracted
IIP3 at 1 GHz, code 32, tt only (dBm)                           +0.6                    >= -8 dBm  met, stretch  sign-off, extracted
==============================================  ==============  =====  ===============  =========  ============  ===================

Open rows
---------

This row of the specification is not met and stands in the project's pending list:

=====================================================  =================  ====================================
Row                                                    Figure             Reason
=====================================================  =================  ====================================
noise figure at 1 GHz after calibration, at most 5 dB  5.69 dB at ss_hot  missed after three recorded attempts
=====================================================  =================  ====================================

Noise model
-----------

The Python model of errors and noise (popbalun/model.py) sums the noise-factor terms of the CG device,
the sink, the CS device with Rb, both loads and the residual of path-gain mismatch, and adds the buffers
by Friis. Its parameters come from block runs of the ``model`` testbench at the same corner and code. In
the sign-off run at commit 1f221c3 at tt it reads 4.63 dB against the transistors' 4.82 dB at the code the search reaches
(31), an error of 0.20 dB against the 0.5 dB limit. The model has no capacitances, so it reads low
toward the band edges.

The model's records are made by ``make records-model`` on lna_core's schematic, and doc/model_records.rst
gives each command:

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
commit 1f221c3):

================================================================  ======  =========
Figure                                                            Limit   Result
================================================================  ======  =========
failed checks of the Verilator testbench                          0       0
outputs left unknown in the Icarus reset test                     0       0
violations after the stock OpenROAD flow on sky130hd              0       0
worst setup slack, slow and fast Liberty, 5% derate (ns)          >= 0    9.99
worst hold slack, slow and fast Liberty, 5% derate (ns)           >= 0    0.096
================================================================  ======  =========

The flow's own LVS target fails as installed and is not run, so the routed search has no LVS.

Plots
-----

The plots are made by ``make plots`` from the runs of ``benches/plots.toml``, which simulates lna_core
extracted from its layout, as the sign-off does, and every other block from its schematic. Each run is
one testbench at one corner: ``signoff sim benches/plots.toml response --corner tt`` and
``--corner ss_hot`` (trim's search, then .ac and .noise sweeps at the code it reaches), and
``signoff sim benches/plots.toml startup --corner tt``. Each run's folder is under build/check/plots.

The plot runs repeat the sign-off's figures. The response runs reach codes 31 and 38 at tt and ss_hot,
as the sign-off's trim does, with the same gain, S11 and noise figure at 1 GHz, and the startup run at tt
reaches code 29 with the same imbalance (0.048 dB) and calibration time.

.. figure:: gain_s11.png
   :width: 80%

   Differential gain from rfin to the 1 pF loads, and S11, against frequency at the code that trim's
   search reaches, at tt and ss_hot. Run: response testbench of benches/plots.toml, extracted core.

.. figure:: noise_figure.png
   :width: 80%

   Noise figure against frequency at the reached code, at tt and ss_hot, from .noise. Run: response
   testbench of benches/plots.toml, extracted core.

.. figure:: trim_characteristic.png
   :width: 80%

   300 MHz amplitudes of outp and outn against the trim code at tt, from .ac scaled to the -20 dBm tone,
   with the codes the search tries and the code it reaches. Run: response testbench of
   benches/plots.toml at tt, extracted core.

.. figure:: startup.png
   :width: 80%

   Start-up at tt: en, done, the code and both outputs, from the whole-circuit transient with the search
   in d_cosim, and the last 10 ns of both outputs. The code reads 48 for less than 50 ps at 1.05 us,
   between bit 4 rising and bit 5 falling. done rises to 0.46 V while vdd ramps, before en. Run: startup
   testbench of benches/plots.toml at tt, extracted core.
