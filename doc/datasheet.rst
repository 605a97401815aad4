gmc_filter
==========

Fully differential second-order Butterworth Gm-C low-pass filter for IHP SG13G2, 250 kHz to 1 MHz
-------------------------------------------------------------------------------------------------

``gmc_filter`` is the anti-aliasing filter in front of a telemetry ADC. It runs from the 1.2 V core rail with sg13_lv devices, and its cutoff is set by the one pin ``vtune``. Four pseudo-differential transconductors carry the signal on the n-wells of PMOS triode devices, whose gates sit at a fixed bias and whose drain-source voltage (VSD) follows ``vtune``, so their transconductance follows it too. A test mode turns the biquad into an oscillator near its natural frequency, and the controller ``osc_check`` counts its period against bounds on pins, so production test needs no analog instrument. A real-number SystemVerilog model carries the filter into chip simulations.

Every figure below comes from the whole ``.ci/run`` on a clean clone of commit 46ea6a6, which simulated the whole filter with four extracted transconductors and the schematics of the other blocks, except where a figure names another source. Every operating point in that run comes from a start-up transient from zero, and every testbench checks that both nodes sit at ``vs`` before it measures.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V
   * - inp, inn
     - input
     - 0.6 Vpp differential full scale, common mode at ``vcm``
   * - outp, outn
     - output
     - to the ADC, 1 pF load per side
   * - vcm
     - output
     - common-mode level for the driver, the ``vs`` rail through 0.5 kOhm
   * - iref
     - input
     - 10 uA reference current
   * - vtune
     - input
     - 0.02 V to 0.40 V, fc rises with it
   * - en
     - input
     - enable, 1.2 V logic
   * - test
     - input
     - test mode, 1.2 V logic, driven by ``osc_check``
   * - osc_out
     - output
     - comparator output, rail to rail, active in test mode

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.08 V to 1.32 V
   * - Temperature
     - -40 C to 105 C
   * - Reference current
     - 10 uA into ``iref``
   * - Input
     - 0.6 Vpp differential at full scale, through 1 kOhm per side, common mode at ``vcm`` within 50 mV
   * - Load
     - 1 pF per side
   * - Corners of the sign-off run
     - tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 105 C), ff_cold (1.32 V, -40 C) and ff_hot (1.08 V, 105 C), with slow passives at ss and fast ones at ff

fc at a fixed ``vtune`` moves with temperature and supply, so ``vtune`` must be set for the conditions in use, for example by a tuning loop, not once at test.

``vtune`` holds VSD between its limits for any voltage from 0 V to ``vdd``, and the filter recovers from such an excursion (row tune_recovery). Below 0.02 V the CMFB phase margin at ff_cold is under the specification's 55 deg.

Characteristics
---------------

The table gives each row of the specification and of the project, its limit, its figure at each corner, where the figure comes from and whether it is met. A cell with samples gives the worst of them. Rows that are not met are listed in ``signoff/pending`` with their cause. "Extracted gm_cell, other blocks from schematic" is the whole filter in ngspice with the four transconductors from the extracted layout. "Model against the extracted cell" compares the real-number model, filled from block runs at the same corner, with that filter.

.. include:: datasheet_rows.rst

Curves
------

.. figure:: plots/response.png

   Differential response at tt with ``vtune`` trimmed to each setting, from the THD testbenches' AC sweeps.

.. figure:: plots/fc_vtune.png

   -3 dB frequency against ``vtune`` at each corner, from the range testbench. The dashed lines are 250 kHz and 1 MHz.

.. figure:: plots/thd.png

   THD over harmonics 2 to 6 for 0.6 Vpp differential at fc/5, at each setting and corner. The dashed line is the limit of -50 dB.

.. figure:: plots/noise.png

   Differential output noise density at the 1 MHz setting, tt, from ``.noise``.

Test mode
---------

With ``test`` high the input cell's wells are held at ``vs``, the damping cell's outputs are crossed and its VSD is cut, so node A sees a small negative conductance and the biquad oscillates near f0. An amplitude loop holds node B near 0.1 V peak per side, and ``osc_out`` squares node B. ``osc_check`` synchronises ``osc_out`` to its clock, skips 8 periods, counts clock cycles over 32 periods and compares the count with ``lo_bound`` and ``hi_bound``. It gives up with ``done`` and a fail once 65535 clock cycles pass in a phase without the event it waits for.

.. list-table::
   :header-rows: 1

   * - osc_check port
     - Direction
     - Function
   * - clk, rst_n
     - input
     - clock (16 MHz in the testbenches), asynchronous reset
   * - start
     - input
     - starts one measurement
   * - osc
     - input
     - ``osc_out``, asynchronous
   * - lo_bound, hi_bound [15:0]
     - input
     - pass window for the count
   * - test
     - output
     - drives the filter's ``test`` pin during a measurement
   * - done, pass
     - output
     - result, held until the next ``start``
   * - count [15:0]
     - output
     - clock cycles over 32 periods

At 16 MHz the count over 32 periods is 32 x 16 MHz / f, about 2048 at 250 kHz and 512 at 1 MHz. The controller is routed by the kit's stock OpenROAD flow at the slow and fast corners with a 5% derate (rows flow_violations, flow_setup and flow_hold).

Model
-----

``model/gmc_filter_model.sv`` has the ports of the filter with real-valued analog pins (``inp``, ``inn``, ``vtune``, ``outp``, ``outn``) and logic ``en``, ``test`` and ``osc_out``. Its defaults are the model bench's fit at tt. For another corner, the model bench prints every parameter as ``p_NAME``, and each can be set by its parameter. The model's output noise is a stated figure (``NOISE_VRMS``), injected as white current noise when ``NOISE`` is set. Records too long for CI, THD against input amplitude at the three settings and the output noise spectrum, are made on the model at its typical defaults by ``make model-records``:

.. include:: model_records.rst

Drawn transconductor
--------------------

.. figure:: gm_cell_layout.png

   ``gm_cell``, 165.0 um by 183.9 um, drawn by ``layout/gm_cell.py`` from the kit's PCells.

Departure from the specification
--------------------------------

The specification has a local loop hold each triode device's drain-source voltage. In each cell one amplifier holds a twelfth-size replica's drain at the reference, and the signal devices' drains are held by common-gate devices whose gate that amplifier sets. A device study of one triode pair at the cell's own sizes, recorded in the project's design review (finding RW-11), found the fixed-gate holder more linear than a holder regulated per half once the drain-end overdrive is raised. The regulated holder gave -52.9 dB at the drawn cell's bias and levelled off near -57 dB.
