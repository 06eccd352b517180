Akacat datasheet
================

Akacat is a 4-bit flash ADC IP for IHP SG13G2 that converts at 200 MS/s. It is the baseband digitizer of an impulse-radio UWB receiver. A resistor ladder between two external references sets fifteen thresholds one LSB apart, and fifteen comparators compare the input with them at every rising clock edge. The logic corrects bubbles in the thermometer code and encodes it into a 4-bit binary output.

Each comparator has a configurable analog transistor (CAT) as its input pair. Each side of the pair is a main device of 28 fingers with three slices of 1, 2 and 4 such fingers beside it (Design notes, Steps that bend with the code and with temperature). A slice that is switched in joins its gate to the main gate through a transmission gate, and a slice that is switched out has its gate held at the source node. After every reset the logic runs a trim search that gives each comparator a signed 4-bit code, so that the slices cancel that comparator's offset. The codes are then held until the next reset.

The comparator is a static preamplifier (cat_pair) followed by a StrongARM latch with a clocked tail (strongarm) and an SR latch (sr_latch). The latch decides while clk_cmp is high and resets while it is low, and the SR latch holds the decision through the reset phase.

Block diagram
-------------

::

            +--------------------------------------------------------------------------+
    vrefp --+--+                                                                       |
            |  |  ladder: 16 x rsil, cap_cmim on every tap                             |
    vrefn --+--+                                                                       |
            |  | tap k (t1 ... t15)                                                    |
            |  v                                                                       |
    vin ----+--> comparator k, k = 1 to 15:                                            |
            |    cat_pair --> strongarm --> sr_latch --> thermo[k-1] --+               |
            |       ^                          ^                       |               |
            |       | cal, en_in, en_ref       | clk_cmp               v               |
            |       |                          |           +-----------------------+   |
    clk ----+--+----|--> clock_driver ---------+---------->| akacat_logic          |   |
            |  |    |                                      |  thermometer register |   |
            |  +----|------------------------------------->|  bubble correction    |---+--> dout[3:0]
    rst_n --+-------|------------------------------------->|  encoder              |---+--> cal_done
            |       +--------------------------------------|  trim search          |   |
            |                                              +-----------------------+   |
            +--------------------------------------------------------------------------+
                                             vdd, vss

The analog part (akacat_core) holds the ladder, the fifteen comparators and the clock driver. The logic (akacat_logic) is SystemVerilog and receives clk as well as clk_cmp.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 22 54

   * - Pin
     - Direction
     - Domain
     - Description
   * - vin
     - input
     - analog
     - Signal input. Full scale is vrefn to vrefp.
   * - vrefp
     - input
     - analog reference
     - Upper end of the ladder.
   * - vrefn
     - input
     - analog reference
     - Lower end of the ladder.
   * - clk
     - input
     - clk
     - Conversion clock. Every rising edge starts an evaluation, and the logic runs on the rising edge.
   * - rst_n
     - input
     - asserted asynchronously, released synchronously to clk
     - Active-low reset of the logic. Its release starts the trim search.
   * - dout[3:0]
     - output
     - clk, rising edge
     - Binary output code. It is a conversion only while cal_done is high.
   * - cal_done
     - output
     - clk, rising edge
     - High once the trim search has ended. It stays high until the next reset.
   * - vdd
     - supply
     - power
     - Supply of the analog blocks and the logic.
   * - vss
     - supply
     - ground
     - Ground.

The signals below connect akacat_core with akacat_logic inside the IP and are not pins.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Signal
     - From, to
     - Description
   * - clk_cmp
     - clock driver, comparators and logic
     - clk delayed by the clock driver. The comparators evaluate while it is high.
   * - thermo[14:0]
     - comparators, logic
     - Thermometer code. Bit k-1 is high when vin lies above the threshold of comparator k.
   * - cal
     - logic, comparators
     - High during the trim search. Both gates of every comparator then sit on its own tap.
   * - en_in[44:0], en_ref[44:0]
     - logic, comparators
     - Slice enables, three a comparator (bits 3k-3 to 3k-1 for comparator k). A positive code enables vin-side slices (en_in) and a negative code tap-side slices (en_ref).

Conversion
----------

Comparator k (k = 1 to 15) compares vin with tap k of the ladder, whose ideal voltage is vrefn + k (vrefp - vrefn) / 16. With the nominal references one LSB is 25 mV, the lowest threshold is 0.675 V and the highest 1.025 V. An input below the lowest threshold gives code 0, and an input above the highest gives code 15.

Evaluation n starts at the rising edge of clk_cmp that follows rising edge n of clk. The logic registers the thermometer code on the falling edge of clk_cmp, while every SR latch holds its decision. Bubble correction replaces each bit by the majority of itself and its two neighbours, taking a 1 below comparator 1 and a 0 above comparator 15. The code is the number of ones in the corrected word. dout carries the code of evaluation n from rising edge n + 2 of clk until edge n + 3.

Start-up and trim
-----------------

The trim search starts when rst_n is released. Edges below are the rising edges of clk counted from the first one after the release. The search trims all fifteen comparators at once. It first finds the sign of each comparator's offset and then sets the magnitude by successive approximation, from the 4-unit slice down to the 1-unit slice.

Each step is a window of nine edges. The decision read at the first edge of a window is discarded, because it was made while the codes changed, and the eight decisions after it are counted. A comparator whose count reaches five of eight is taken as high. In the sign step a high comparator, whose threshold lies below its tap, gets a negative code, and each magnitude step keeps its trial slice unless the majority has turned. cal falls at the end of the last magnitude step, and cal_done rises two windows later. Conversions count from the rise of cal_done. The wait lets every tap settle from the charge that the last code change and the cal switches leave on it (Design notes, Latch outputs beside the gates, and taps that had not settled).

.. list-table::
   :header-rows: 1
   :widths: 16 14 16 54

   * - Edges
     - Step
     - cal
     - Action
   * - 1 to 2
     - settle
     - high
     - Every code is 0 and both gates of every comparator sit on its tap.
   * - 3 to 11
     - sign
     - high
     - The majority sets the sign, and a magnitude of 4 is tried.
   * - 12 to 20
     - bit 2
     - high
     - The 4-unit slice is kept or cleared, and the 2-unit slice is tried.
   * - 21 to 29
     - bit 1
     - high
     - The 2-unit slice is kept or cleared, and the 1-unit slice is tried.
   * - 30 to 38
     - bit 0
     - high, low from edge 38
     - The 1-unit slice is kept or cleared, and cal falls at edge 38.
   * - 39 to 56
     - wait
     - low
     - Two windows for the taps to settle. cal_done rises at edge 56.
   * - 57 on
     - convert
     - low
     - Every evaluation is a conversion. The code of evaluation 57 is on dout from edge 59.

The search takes 56 cycles, 280 ns at 200 MHz. The codes cancel the offsets at the temperature of the start-up. The specification's offset rows trim at 27 C and hold the codes at -40 C and 125 C. A new trim needs a new reset.

Reference settling
------------------

The taps must have settled when rst_n is released, because the search compares every comparator with its own tap from edge 3 on. Each tap carries a 70 by 70 um cap_cmim, about 7.35 pF at 1.5 fF/um2, and each ladder segment is 21.3 squares of rsil, about 149 ohm at 7 ohm/sq. The ladder then acts as an RC line of sixteen segments that is driven from both ends, and its slowest time constant is about 26 RC, or 28 ns. The slowest corner has the kit's wcs models (7.98 ohm/sq and 1.1 times the capacitance) at 125 C, where rsil's temperature coefficient (tc1 = 3100 ppm/K, tc2 = 0.3 ppm/K2) raises its resistance 1.31 times over that at 27 C. A segment is then about 222 ohm and a tap about 8.1 pF, and the slowest time constant is about 47 ns. Each segment's two rsil heads, 4.5 ohm apiece at 27 C with the same temperature coefficient, which these figures leave out, lengthen both by 5 %, to about 30 ns typical and 49 ns at the slow corner. These figures are hand estimates from the kit's model parameters and were not simulated, because every testbench starts from the operating point with the references already applied.

The references must be applied at least 0.6 us before rst_n is released. This is twelve of the 49 ns time constants, which leaves less than 0.01 mV of a 1 V start on any tap.

Reset
-----

rst_n is asserted asynchronously. As soon as it falls, every register of the logic is cleared, so cal is high, cal_done is low, every code is 0 and dout is 0. The logic has no reset synchroniser, so rst_n must be released synchronously to clk. Its rising edge must meet the recovery and removal times of the logic's flip-flops against the rising edge of clk, otherwise the search registers can leave reset on different edges. The testbenches release rst_n about a quarter period after a rising edge of clk, with clk running at its full rate. vdd must be within its operating range and the references settled, as above, before the release.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Parameter
     - Min
     - Typical
     - Max
     - Note
   * - vdd
     - 1.08 V
     - 1.2 V
     - 1.32 V
     - one supply for the analog blocks and the logic
   * - Temperature
     - -40 C
     -
     - 125 C
     -
   * - vrefp
     -
     - 1.05 V
     -
     - through 10 ohm in the testbenches
   * - vrefn
     -
     - 0.65 V
     -
     - through 10 ohm in the testbenches
   * - vin
     - vrefn
     -
     - vrefp
     - full scale, through 100 ohm in the testbenches
   * - clk frequency
     -
     - 200 MHz
     -
     - through a kit sg13g2_buf_4 in the testbenches
   * - clk duty cycle
     -
     - 50 %
     -
     -

The results below were measured with these source impedances, at the specification's corners listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 18 30

   * - Corner
     - Devices
     - vdd
     - Temperature
     - rsil, cap_cmim models
   * - tt_1v20_27
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - ss_1v08_125
     - ss
     - 1.08 V
     - 125 C
     - wcs
   * - ss_1v08_m40
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ff_1v32_m40
     - ff
     - 1.32 V
     - -40 C
     - bcs

Comparator noise
----------------

The comparator's input-referred noise is 0.45 to 0.61 mV rms. This is an estimate from .noise runs of the comparator at every corner, made in the review of the redesigned comparator (Design review, Review of the redesigned comparator, R37) on the comparator as first redesigned, before its loads, mux switches and slice switches took their present sizes; it has not been repeated on this version. ngspice has no periodic noise analysis and its devices are silent in transient, so no other figure in this datasheet contains noise.

Results
-------

.. include:: results.rst

A row marked pending stands on the project's pending list with its reason. The table (results.rst) is generated by doc/results.py, and the ramp, spectrum and offset plots below by doc/plots.py, both from the folder of the |run|, and are not edited by hand.

.. figure:: ramp.png
   :alt: dout against vin, and each transition's distance from its tap

   The 128-sample ramp after the trim at tt_1v20_27 without mismatch, from the converter bench of the |run|. The left plot gives dout against vin in 3.1 mV steps and the right plot each transition's distance from its tap, with the limit of code_error.

.. figure:: spectrum.png
   :alt: spectrum of the model's output for a near-Nyquist full-scale sine

   Spectrum of the real-number model's output for a near-Nyquist full-scale sine after its own trim at tt_1v20_27, from the model bench of the |run|. This plot is the model's, not the transistors'.

.. figure:: offsets.png
   :alt: residual offset by tap and corner

   Residual offset of the trim bench's taps 1, 8 and 15 over every mismatch sample of the three trim corners, from the |run|. The panels give the offset after the trim at 27 C and with the codes held at -40 C and 125 C. The dashed lines are the limits of offset_trimmed, offset_held_cold and offset_held_hot.

.. figure:: comparator_layout.png
   :alt: layout of one comparator

   Layout of one comparator, drawn by layout/comparator.tcl from the comparator's netlist and plotted by layout/plot.py (make layout-plot) from the layout of the same commit as the |run|. The long nmos row is the matched column of main devices and slices with each slice's switches beside it, and the preamplifier's loads and the slices' pmos switches stand above it. The two short rows below hold the StrongARM and the SR latch, with the input mux switches at their ends. The cell is about 10200 um2, with zero DRC errors and an LVS match in the comparator configuration's run.
