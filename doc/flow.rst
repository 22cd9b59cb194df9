Counter flow
============

The channel's reset counter (``rtl/ricora_counter.sv``) is taken from RTL to a routed layout by the
stock OpenROAD-flow-scripts in ``$FLOW_HOME`` on the sky130hd platform. Synthesis maps it to 45
flip-flops: the EN register on the rising edge of CLK, and the 15-bit frame index, the 13-bit count,
the 15-bit t_last and the over-range flag on the falling edge. One script, ``flow/run.sh``, runs the
flow's stages from synthesis to the final report and prints the figures after routing. The flow
repairs and times the slow and the fast corner in the same run.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - File
     - Contents
   * - ``flow/run.sh``
     - runs the stages into a work folder and prints the figures
   * - ``flow/config.mk``
     - the flow's design configuration (corners, floorplan, hold margin)
   * - ``flow/ricora_counter.sdc``
     - clock, port budgets, drive, load and derates
   * - ``flow/corner_report.tcl``
     - hook after the final report that writes the worst endpoints of each corner to
       ``6_finish_corners.rpt``
   * - ``flow/flow_report.py``
     - reads the reports after routing and prints the figures

Running the flow
----------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Command
     - What it does
   * - ``make flow``
     - runs the flow into ``build/flow`` (about 4 minutes on two threads)
   * - ``bash flow/run.sh FOLDER``
     - runs the flow into ``FOLDER``
   * - ``signoff sim signoff/ricora.toml flow --out build/NAME/RUN``
     - runs the ``flow`` bench and judges its three rows
   * - ``python3 -m pytest tests/test_flow_report.py``
     - tests the report parser on the cases in ``tests/cases/flow``

Every output goes under the work folder (the flow's ``WORK_HOME``), so ``$FLOW_HOME`` may be
read-only. The script empties the flow's four folders there first, because the flow's stages would
otherwise reuse results made with an older configuration. Make runs from the work folder, because the
final report writes and removes a scratch file in the current folder.

The script exits non-zero when a stage fails, and when a report, a report section or a line can't be
read. It then prints no figure. The flow's own ``make lvs`` fails as installed and is not used.

Constraints
-----------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Setting
     - Value
   * - Clock
     - 1 MHz on ``clk``, driven by a clkbuf_4
   * - Slow corner
     - ``sky130_fd_sc_hd__ss_100C_1v60.lib``
   * - Fast corner
     - ``sky130_fd_sc_hd__ff_n40C_1v95.lib``
   * - Derates
     - 0.95 early and 1.05 late, on cell and net delays
   * - Inputs (dec, en, pd, rst_n)
     - change 0 to 200 ns after CLK rises, driven by a buf_2
   * - Outputs (n, t_last, over)
     - settled 200 ns before CLK rises, hold from the rising edge, 20 fF load
   * - Hold repair margin
     - 0.1 ns (``HOLD_SLACK_MARGIN``)
   * - Floorplan
     - 30 % core utilisation, placement density 0.60

The stock final report gives the worst slack over both corners together. The hook
``flow/corner_report.tcl`` therefore writes the worst endpoint of each path group at each corner,
for setup (with recovery) and for hold (with removal), in the same session and on the same
parasitics as the final report. The parser checks each endpoint's slack against its required and
arrival times and against its verdict (MET or VIOLATED).

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``flow.setup_slack_ns``
     - worst setup or recovery slack, the lesser of the slow and the fast corner
   * - ``flow.hold_slack_ns``
     - worst hold or removal slack, the lesser of the slow and the fast corner
   * - ``flow.route_violations``
     - violations left after the detailed router's last pass (``5_2_route.log``)
   * - ``flow.setup_slack_slow_ns`` and the like
     - each slack at each corner
   * - ``flow.cell_count``
     - standard cells after routing, tap and fill cells left out
   * - ``flow.cell_area_um2``
     - their area
   * - ``flow.core_area_um2``
     - the core's area

The slack and route figures are judged by the rows flow_setup, flow_hold and flow_route. The cell
count and the areas are not judged.

Results
-------

The figures below come from the routed layout, timed on the flow's own extracted parasitics
(OpenRCX), in the design run of the ``flow`` bench (``signoff sim``) on commit e964ba8. The whole
flow took 197 s on two threads.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Slow
     - Fast
     - Worst
   * - Setup slack (ns)
     - 296.31
     - 298.94
     - 296.31
   * - Hold slack (ns)
     - 0.761
     - 0.240
     - 0.240
   * - Route violations
     -
     -
     - 0

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Standard cells (tap and fill cells left out)
     - 206
   * - Their area
     - 2542.44 um2
   * - Core area
     - 6494.98 um2 (die 84.73 x 84.73 um)

The worst setup path runs from the PD input to the count register on the falling edge, so its slack
is the half clock less the 200 ns input budget and about 4 ns of logic. The worst hold path runs from the EN input to the EN
register, where the flow placed one delay cell. The reset input got another one for its removal check.
