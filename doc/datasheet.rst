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
   draws. The run ``signoff run signoff/lna_core.toml`` at commit d804b1a passes DRC and LVS on it.

Each drawn block passes DRC (KLayout and Magic) and LVS in its own configuration, with one row on the
block alone from its extraction (``signoff run signoff/BLOCK.toml`` at commit d804b1a for lna_core and
cs_bias and at commit c7f6d44 for the other blocks, unchanged since; the plots of every layout are
doc/BLOCK_layout.png):

==========  =========  ==================================================  =============  =================
Block       Area um2   Row                                                 Limit          Worst
==========  =========  ==================================================  =============  =================
lna_core    19 648     core gain at 1 GHz into the buffers' inputs         >= 20 dB       21.6 dB (ss_hot)
out_buffer  4 287      output pole into 1 pF                               >= 4 GHz       5.23 GHz (ss_hot)
trim_dac    3 077      smallest step over the 63 codes, in mean steps      >= 0.5         0.976 (ss_hot)
detectors   17 577     difference of the two averages, no mismatch         <= 0.5 mV      0.002 mV (ff_cold)
comparator  9 590      input offset, no mismatch                           <= 0.5 mV      0.047 mV (ss_cold)
bias        5 165      settling of the sink current from en                <= 500 ns      337 ns (ss_cold)
cs_bias     8 268      spread of xcs minus the replica's drain             <= 35 mV       15.3 mV (ss_cold)
==========  =========  ==================================================  =============  =================

Ports
-----

=========  =========  ============================================================================
Port       Direction  Description
=========  =========  ============================================================================
rfin       input      50 ohm RF input, 0.2 to 2 GHz. Its DC level is set by the CG stage (0.58 V at
                      ss_hot to 0.85 V at ff_cold), so the source must be AC-coupled off chip
                      through 100 pF, the value with which every figure was measured. The 200 fF
                      pad is outside the IP.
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
source                                  50 ohm, through a 200 fF pad and through 100 pF,
                                        the value with which every figure was measured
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
  d804b1a, except trim at tt, ss_cold and ff_cold, which timed out in that run while other runs loaded
  the machine, and the model testbench, which was still running when the run was stopped before its
  planted faults; those come from ``signoff sim signoff/popbalun.toml trim --corner tt,ss_cold,ff_cold``
  and ``signoff sim signoff/popbalun.toml model --corner tt`` on the same clone;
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
reached code                                        42 (ff_cold)     46     47 (ss_hot)      8 to 56    met             sign-off, extracted
differential gain at 1 GHz, rfin to the loads (dB)  18.58 (ss_hot)   19.53  20.26 (ff_cold)  >= 14 dB   met             sign-off, extracted
S11, worst from 0.3 to 1.5 GHz (dB)                 -9.60 (ff_cold)  -9.51  -8.84 (ss_hot)   <= -8 dB   met             sign-off, extracted
noise figure at 1 GHz after trim (dB)               3.58 (ff_cold)   4.57   5.43 (ss_hot)    <= 5 dB    unmet, pending  sign-off, extracted
noise figure at 1 GHz after trim, tt only (dB)                       4.57                    <= 3.5 dB  unmet, stretch  sign-off, extracted
noise figure at 1 GHz before trim, code 32 (dB)     3.69 (ff_cold)   4.76   5.69 (ss_hot)    none                       sign-off, extracted
imbalance at 300 MHz after trim, .ac (dB)           0.020 (tt)       0.020  0.110 (ss_cold)  none                       sign-off, extracted
imbalance at 300 MHz before trim, code 32 (dB)      1.16 (ff_cold)   1.75   1.86 (ss_hot)    none                       sign-off, extracted
CS amplitude change, code 32 to 0 (%)               -74.7 (ss_hot)   -74.5  -73.4 (ff_cold)  <= -20 %   met             sign-off, extracted
CS amplitude change, code 32 to 63 (%)              34.7 (ff_cold)   41.8   41.8 (tt)        >= 20 %    met             sign-off, extracted
smallest rise of the CS amplitude per code (%)      0.58 (ff_cold)   0.72   0.73 (ss_cold)   >= 0.01 %  met             sign-off, extracted
==================================================  ===============  =====  ===============  =========  ==============  ===================

The 8 to 56 range of the reached code is a design target that leaves trim range at both ends. It is
not a locked row. Over the 30 mismatch samples at ss_hot the search reaches codes 44 to 54. The noise
figure at ss_hot is 0.43 dB over its limit (section Open items).

Note that the search sets balance, not the lowest noise figure. Cancelling the CG noise at 1 GHz needs
more CS gain than balancing the amplitudes at 300 MHz does, and at every corner the balance code lies
above 32, so the search lowers the noise figure by 0.11 to 0.25 dB against code 32.

Across the band at the reached code (response testbench, tt and ss_hot only, on a 10 MHz grid):

==============================================  =====  ======  ================================  ================
Parameter                                       tt     ss_hot  Row of the specification          Run
==============================================  =====  ======  ================================  ================
differential gain at 0.2 GHz (dB)               21.85  21.61                                     plots, extracted
differential gain at 2 GHz (dB)                 15.36  13.71                                     plots, extracted
-3 dB frequency from the gain at 0.1 GHz (GHz)  1.07   0.91                                      plots, extracted
S11, worst from 0.2 to 2 GHz (dB)               -8.10  -7.47   none, its band is 0.3 to 1.5 GHz  plots, extracted
noise figure, least from 0.2 to 2 GHz (dB)      4.51   5.28    none, its point is 1 GHz          plots, extracted
noise figure, greatest from 0.2 to 2 GHz (dB)   5.29   6.48    none, its point is 1 GHz          plots, extracted
==============================================  =====  ======  ================================  ================

The specification holds gain and noise figure at 1 GHz and S11 from 0.3 to 1.5 GHz only. Toward 2 GHz
the gain falls below 14 dB at ss_hot, and S11 rises above -8 dB at ss_hot (-8.10 dB at worst at tt).

Whole circuit, start-up transient (supply and en edges, the 10 MHz clock and the tone, the search through
d_cosim; amplitudes are the 300 MHz fundamentals after done):

===================================================  ================  ======  ===============  ==============  ======  ===================
Parameter                                            Min               Typ     Max              Limit           Status  Run
===================================================  ================  ======  ===============  ==============  ======  ===================
reached code                                         42 (ff_cold)      45      45 (tt, ss_hot)                          sign-off, extracted
imbalance at 300 MHz after calibration (dB)          0.023 (tt)        0.023   0.074 (ss_hot)   <= 0.8 dB       met     sign-off, extracted
calibration time from en (us)                        1.7505 (ff_cold)  1.7506  1.7507 (ss_hot)  <= 2 us         met     sign-off, extracted
differential gain at 300 MHz after calibration (dB)  20.66 (ss_cold)   21.31   21.38 (ff_cold)  >= 14 dB        met     sign-off, extracted
supply power after calibration (mW)                  13.8 (ss_cold)    20.8    24.2 (ff_cold)   <= 40 mW at tt  met     sign-off, extracted
change of M2's current in the 50 ns before the       0.13 (tt)         0.13    0.34 (ff_cold)   <= 0.5 %        met     sign-off, extracted
bit-5 strobe (%)
===================================================  ================  ======  ===============  ==============  ======  ===================

The power limit is set at typical only. The start-up's codes lie 1 or 2 below trim's at tt, ss_hot and
ss_cold and equal it at ff_cold. Trim searches on
small-signal amplitudes and the start-up on the -20 dBm tone, at which the two paths' gains differ from
the small-signal ratio by about 0.2 dB (design notes, Trim against start-up code), and M2's current
still lags each code step a little at the strobe (design notes, Settling after a code step).

At the fast and hot crossings of the operating ranges (ff, 85 C, resistors and capacitors low), which
none of the four corners reaches, ``signoff run signoff/crossings.toml`` at commit d804b1a gives the
start-up code 47 with 0.034 dB of imbalance at 1.62 V and code 47 with 0.057 dB at 1.98 V, against
0.8 dB.

Mismatch, 30 fixed-seed samples at ss_hot (trim testbench: each sample's own 64-code sweep, offset run
and search):

=================================================  =================  ===========  ======  ===================
Parameter                                          Result             Limit        Status  Run
=================================================  =================  ===========  ======  ===================
samples within the gain and 0.8 dB imbalance rows  30 of 30           at least 28  met     sign-off, extracted
detector-and-comparator offset, sigma              1.57 mV            <= 2.75 mV   met     sign-off, extracted
imbalance at 300 MHz after the search              0.005 to 0.215 dB                       sign-off, extracted
imbalance at 300 MHz before the search, code 32    1.46 to 2.58 dB                         sign-off, extracted
reached code                                       44 to 54                                sign-off, extracted
differential gain at 1 GHz                         18.21 to 18.89 dB                       sign-off, extracted
noise figure at 1 GHz after the search             5.37 to 5.52 dB                         sign-off, extracted
noise figure at 1 GHz before the search, code 32   5.58 to 5.81 dB                         sign-off, extracted
=================================================  =================  ===========  ======  ===================

The specification judges the noise figure at the corners, not over the samples. Over the 30 samples at
ss_hot it exceeds 5 dB in every one, by 0.37 to 0.52 dB.

Stability, bias and linearity (mu is the least from 10 MHz to 10 GHz, and the IIP3 testbench sends two
tones of -30 dBm at 1 and 1.01 GHz):

==============================================  ==============  =====  ===============  =========  ============  ===================
Parameter                                       Min             Typ    Max              Limit      Status        Run
==============================================  ==============  =====  ===============  =========  ============  ===================
Edwards-Sinsky mu, codes 0, 32 and 63           1.132 (ss_hot)  1.150  1.195 (ff_cold)  >= 1       met           sign-off, extracted
bias start-up from en (ns)                      278 (ff_cold)   342    449 (ss_cold)    <= 500 ns  met           sign-off, extracted
loop gain of the bias's positive feedback (dB)  -6.40 (ss_hot)  -6.28  -6.22 (ff_cold)  <= -3 dB   met           sign-off, extracted
phase margin of the CS bias loop, codes 0, 32,  54.2 (tt)       54.2   70.8 (ss_hot)    >= 45      met           sign-off, extracted
and 63 (degrees)
return of the CS bias loop from vbias at 1 V    0.62 (ff_cold)  0.84   1.17 (ss_cold)   <= 2 us    met           sign-off, extracted
with both drains at ground, codes 0, 32 and 63
(us)
supply current with en low (uA)                 1.8 (ss_cold)   4.9    5.6 (ff_cold)    <= 50 uA   met           sign-off, extracted
IIP3 at 1 GHz, code 32, tt only (dBm)                           -1.2                    >= -8 dBm  met, stretch  sign-off, extracted
==============================================  ==============  =====  ===============  =========  ============  ===================

Open items
----------

One row of the specification is unmet and stands in the pending list: the noise figure at 1 GHz after
calibration reads 5.43 dB at ss_hot against 5 dB with every block extracted. M2 runs at L = 0.18 um so
that the CS gain keeps rising through the DAC's range at the fast and hot corners, which raised it from
5.03 dB (design notes, CS gain capped at the fast and hot corners). The pending list holds one item of
the project's own: at tt and -40 C, a record crossing, trim's static sweep gives one CS step of -0.041%
(1.62 V) and one of +0.037% (1.98 V) where the steps around them rise by 0.7 to 0.8%. With a tighter
ngspice tolerance the same codes rise by about 0.75% each, so the operating point's tolerance moves
them, not the circuit (design notes, Step that falls at tt and -40 C in trim's static sweep).

Noise model
-----------

The Python model of errors and noise (popbalun/model.py) sums the noise-factor terms of the CG device,
the sink, the CS device with Rb, both loads and the residual of path-gain mismatch, and adds the buffers
by Friis. Its parameters come from block runs of the ``model`` testbench at the same corner and code. In
the model testbench at commit d804b1a at tt it reads 4.66 dB against the transistors' 4.57 dB at the
code the search reaches (46), an error of 0.09 dB against the 0.5 dB limit. The model has no capacitances, so it reads low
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
commit d804b1a):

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

The plot runs repeat the sign-off's figures. The response runs reach codes 46 and 47 at tt and ss_hot,
as trim does, with the same gain, S11 and noise figure at 1 GHz, and the startup run at tt reaches code
45 with the same imbalance (0.023 dB) and calibration time. The plots were drawn from these runs on a
clean clone at commit d804b1a, the commit of the sign-off run.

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
   in d_cosim, and the last 10 ns of both outputs. The code reads 56 for 32 ps at 1.25 us and 47 for
   33 ps at 1.85 us, between one bit rising and the bit above falling. done rises to 0.46 V while vdd
   ramps, before en. Run: startup
   testbench of benches/plots.toml at tt, every block extracted.
