Decoder through the stock OpenROAD flow
=======================================

The decoder (rtl/stadac_decoder.sv) is synthesised, placed and routed by the stock OpenROAD flow scripts on
sky130hd at 20 MHz. ``make flow`` runs flow/run.sh into build/flow, where OpenROAD's ``write_cdl -masters`` writes
the routed netlist on the PDK's transistor cells (libs.ref/sky130_fd_sc_hd/spice). flow/spice_netlist.py then adds
each net's routed capacitance from the flow's SPEF and wraps the netlist in a subcircuit with the macro's port
order. The standby and power benches simulate that subcircuit in place of d_cosim, so the decoder's DVDD current
is in both figures. The other benches still run the decoder in d_cosim.

The CDL replaced a converter of our own that read the routed Verilog and the SPEF by hand. The wire loads of the
two netlists are the same 51 values, and ``signoff sim signoff/stadac.toml standby --corner ff_hot`` and ``power
--corner tt`` on the CDL gave 2.2063 uA and 2.50729 mW (extracted array, schematic blocks, commit 9bb4c93 with the
new netlist), the figures of the fresh-clone CI run of commit 4e64945 to the last digit printed.

Flow
----

flow/run.sh runs the flow's ``finish`` and ``drc`` targets, then three OpenROAD sessions of its own on the final
database: the antenna check with the netlists written (Verilog with its supply pins, and CDL), and the timing at
each corner alone.
flow/figures.py reads the reports and prints three figures. It exits with an error, and prints no figure, when a
report is missing, a figure is printed twice or not as a number, no path was timed, or a timing log holds a warning
(check_setup and read_spef only warn).

============================  ====================================  ==============================================
setting                       value                                 reason
============================  ====================================  ==============================================
SYNTH_HDL_FRONTEND            slang                                 the RTL is SystemVerilog
CORNERS                       slow fast                             the flow repairs one corner unless given both
SLOW_LIB_FILES                ss_n40C_1v60                          the slowest hd view at 1.6 V (cold is slower)
FAST_LIB_FILES                ff_n40C_1v95                          the fast view with the quickest flip-flops
HOLD_SLACK_MARGIN             0.1 ns                                margin over the flow's own hold estimate
CORE_UTILIZATION              30 %                                  41 cells, routed without congestion
DONT_BUFFER_PORTS             1                                     no buffer switching with d in power-down
PRE_CTS_TCL                   ``set_cts_config -skip_nets clk``     no clock tree switching in power-down
NUM_CORES                     2
============================  ====================================  ==============================================

The clock runs and the codes keep changing while PD is high, so every cell on clk or d would draw DVDD current in
power-down. A tree on clk would only balance three clock pins (the two synchroniser flip-flops and the clock
gate), so there is none.

Constraints
-----------

flow/constraint.sdc sets a 50 ns clock with 200 ps edges and 5 % derates, early and late.

- d is launched by the MCU's registers on the rising clk edge. A fifth of the period (10 ns) is left for their
  clock to output and wiring. The MCU holds d for 1 ns after the edge, which covers the clock gate's delay to the
  register at the slow corner, so the flow places no hold buffer on d.
- pd is asynchronous. It resets the synchroniser at once and is released through its two flip-flops, so no path
  from pd is timed.
- Each retiming flip-flop captures t on the falling edge of the analog clock gate's output, so t is timed against
  the falling clk edge. Setup keeps 1 ns for the flip-flop and takes no credit for the gate's delay. Hold charges
  2 ns, the gate's longest delay and the flip-flop's hold. Every t carries 50 fF.

Each corner is timed in an OpenROAD session of its own, with that corner's Liberty, the committed SDC, the flow's
SPEF and propagated clocks, as signoff times a block. The SPEF is the flow's own extraction at one RC corner, not
the max and min RC of signoff's timing, which the project's kind (models) does not run.

Figures
-------

``signoff sim signoff/stadac.toml flow -j 1`` on commit 84e3f4f (an 8-core Xeon at 2.0 GHz, shared, the flow on
2 cores) took 2.6 CPU minutes and gave:

=================  ========  =========================================================================
figure             value     where
=================  ========  =========================================================================
violations         0         detailed routing, KLayout DRC, antennas, slew, capacitance and fanout
setup_slack_ns     20.77     slow corner, code[7] to t[1] against the falling edge
hold_slack_ns      0.236     fast corner, synchroniser's first flip-flop to its second
=================  ========  =========================================================================

The flow placed 41 cells with devices, among them 10 dfrtp_1 and the dlclkp_1 clock gate, and one hold buffer
(dlygate4sd3_1) between the synchroniser's output and the register's reset pins for their removal check. Two
outputs (t[7] and t[16]) are also inner nets, which the netlist writes as assigns. The SPICE netlist makes each
such pair one node.

The routed netlist (the flow's 6_final.v) also passed both Icarus benches of the note "Decoder benches in Icarus"
by hand, compiled with the kit's cell models as for d_cosim: 0 failures of 16119 checks and 0 of 402, with no
unknown output. This run is not part of CI.

Gate netlist in the benches
---------------------------

benches/gates/decoder.sp includes build/flow/stadac_decoder.sp and drives d through 1 kOhm. signoff reads a
deck's includes into the deck itself. It expands $PDK_ROOT, resolves a relative path from the including file
(so ../../build/flow/stadac_decoder.sp is found), and fails when the file is missing. It drops any copy of a kit
cell that a deck includes and writes the kit's own cells into the run, with the device models of its header
(pfet_01v8_hvt and nfet_01v8 among them). The deck therefore includes no cell library. A [[cell]] with a
``netlist`` key was not used, because kind models would then judge the decoder as a library cell.

Both benches must start from a true operating point, since ngspice falls back silently on a transient one, which
can leave a latch metastable. The standby and power measurements now fail when run.log shows that fallback. Both
runs below converged directly. The standby record starts at 1 us with PD high from time zero, so the flip-flops
have been reset throughout, and the power record starts after the synchroniser's release.

==================  =====================  ==========  ==============  ===========  =========
row                 run                    figure      limit           CPU time     source
==================  =====================  ==========  ==============  ===========  =========
standby             ``--corner ff_hot``    2.21 uA     5 uA or less    2.7 min      see below
power               ``--corner tt``        2.29 mW     4.2 mW or less  4.9 min      see below
==================  =====================  ==========  ==============  ===========  =========

Both come from ``signoff sim signoff/stadac.toml BENCH --corner CORNER -j 1`` on commit 84e3f4f, one ngspice
thread each, with the schematic blocks, the extracted array and the decoder's routed gate netlist on the kit's
transistor cells. In standby AVDD drew 0.14 uA and DVDD 2.07 uA. Without the decoder (d_cosim, the note "Power-down
current over its limit") DVDD drew 0.25 uA, and power was 2.283 mW, so the decoder adds 1.8 uA and about 5 uW.

We ran the decoder's subcircuit alone at ff_hot in power-down, with the supply, clock and code sources of the
standby deck (hand runs, not kept in the project), to split its DVDD current:

======================================  ============
case                                    DVDD current
======================================  ============
clock running, codes toggling           1.83 uA
clock running, codes static             0.91 uA
clock stopped, codes toggling           0.99 uA
clock stopped, codes static (leakage)   0.007 uA
======================================  ============

Leakage of the hd cells is negligible at ff_hot. The clock draws 0.91 uA into the synchroniser's two flip-flops
and the clock gate. The codes draw 0.99 uA in the register's D inputs, as the standby deck toggles every bit at
10 MHz. Design review R5 estimated 4.9 uA for a register clocked through power-down, which the clock gate avoids.

Not run
-------

We did not run ``signoff run`` or .ci/run. Standby ran at ff_hot and power at tt only, the corners of their rows.
The flow's own ``make lvs`` fails as installed and was not used, so the routed layout is checked by DRC and by the
flow's own connectivity only, not against a schematic.
