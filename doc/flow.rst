Control through the OpenROAD flow
=================================

The conversion control (``rtl/weydet_ctrl.sv``, module ``weydet_ctrl``) is
placed and routed by the stock OpenROAD-flow-scripts of the machine image
(``$FLOW_HOME``, platform ihp-sg13g2). One script does it all::

    bash flow/run.sh DESTDIR
    python3 tools/flow_post.py DESTDIR

``flow/run.sh`` runs the flow from synthesis to the routed and filled
``6_final.gds``, with its logs, reports and results in DESTDIR, and nothing
written in ``$FLOW_HOME`` or in the sources. It then runs the kit's KLayout
DRC deck on the final GDS and OpenSTA once for each Liberty corner on
``6_final.v`` with the flow's extracted ``6_final.spef``. DESTDIR may be any
folder outside the repository, or one under ``build/``. The signoff bench
``flow`` runs both commands into ``$SIGNOFF_DIR``, and ``flow_post.py``
prints the three figures that the rows ``flow_violations``,
``flow_slack_slow`` and ``flow_slack_fast`` judge.

Flow settings
-------------

All settings are in ``flow/config.mk``. The hooks it names are in ``flow/``.

======================  ==================================  ==============================================
Variable                Value                               Why
======================  ==================================  ==============================================
SYNTH_HDL_FRONTEND      slang                               the RTL is SystemVerilog
CORNERS                 slow fast                           repair sees both corners, not the typical one
SLOW_LIB_FILES          sg13g2_stdcell_slow_1p08V_125C.lib
FAST_LIB_FILES          sg13g2_stdcell_fast_1p32V_m40C.lib
HOLD_SLACK_MARGIN       0.1 ns                              the flow's slack differs a little from STA's
CORE_UTILIZATION        40 %                                small core, still routable
PLACE_DENSITY           0.6
CTS_CLUSTER_SIZE        8                                   the Liberty fanout limit holds on clock nets
CTS_BUF_DISTANCE        100 um                              buffers the root of each tree
SKIP_CTS_REPAIR_TIMING  1                                   repair runs in ``post_cts.tcl`` instead
POST_CTS_TCL            ``flow/post_cts.tcl``               reads the SDC again on the built tree, repairs
MAKE_TRACKS             ``flow/make_tracks.tcl``            0.48 um in x, 0.42 um in y on Metal1 to Metal5
FASTROUTE_TCL           ``flow/fastroute.tcl``              layer adjustment 0.3
FILL_CELLS              sg13g2_fill_1 sg13g2_fill_2         no decap cells
NUM_CORES               2                                   set by ``run.sh``
======================  ==================================  ==============================================

The platform's own tracks miss the standard cells' grid, so the tracks and the
layer adjustment are replaced by our own hooks. The core ring takes 17.5 um
on each side of the core (the platform's CORE_MARGIN).

Constraints
-----------

``flow/weydet_ctrl.sdc`` is read by the flow at every step and by the STA
runs. It names ports only, because sign-off reads the layout flat. After
the tree is built (``::clock_tree_built``) it propagates every clock.

=======  ========  ====================================================
Clock    Period    Notes
=======  ========  ====================================================
PA_EN    100 ns    high for 5 ns (5% duty), so a path from a rising-edge
                   register to a falling-edge one has 5 ns
READY    100 ns    at most one decision per PA_EN period
CLK50K   20 us
START    1 us      a conversion request at a low rate
=======  ========  ====================================================

The four clocks are asynchronous to each other. RST_N is an asynchronous
reset, bounded to 10 ns with no hold check. Every check is timed with a 5%
derate on cells and nets (0.95 early, 1.05 late).

==================  ===============  ==============================================
Ports               Clock            Budget
==================  ===============  ==============================================
HI, TEST_DIV1       START            set up 20 ns before START and held 20 ns after
CMP                 READY            settled 0.40 ns (fast) or 0.91 ns (slow) before
                                     the READY edge, held for 50 ns
B[8:0]              READY, START     settled within 5 ns
CODE[8:0]           READY            settled within 10 ns
EOC, ERR, EN        READY, CLK50K,   settled within 10 ns
                    START
HI_LATCHED          START            settled within 10 ns
CMP_EN              PA_EN falling    settled within 10 ns, and no change before
                                     0.5 ns after the edge
==================  ===============  ==============================================

Inputs are driven as in ``spice/weydet.inc``: PA_EN by sg13g2_and2_2, READY
by the second of two sg13g2_dlygate4sd3_1, the others by sg13g2_buf_1. B, CMP_EN and EN drive
sg13g2_buf_2 inputs (8 fF with the wire), and the host's outputs 10 fF.

The CMP_EN hold needs a word. The phases block samples CMP_EN on the same
falling edge of PA_EN that changes it, through its own sg13g2_buf_2,
sg13g2_inv_1 and sg13g2_dfrbp_1. That flip-flop's hold is met 0.15 ns after
the pin's edge at the slow corner, and the auto-zero gate wants CMP_EN kept
until its ramp inverter has fallen, about 0.4 ns after the edge. We require
0.5 ns and take no credit for the buffer that drives CMP_EN into the core.
At the fast corner the flow meets this with a delay cell on CMP_EN.

CMP's lead over READY comes from the two delay gates on READY, less one NAND
of the comparator's output latch when CMP falls. Both figures above are STA
results of those cells at 6 fF. A session with both
corners loaded uses the smaller one, and the STA run of each corner sets
``weydet_corner`` to use its own.

Figures
-------

``flow_post.py`` adds the last detailed-routing violation count, the last
antenna net violation count and the items of the KLayout DRC report
(checked against the deck's own total). Each slack is the worse of the worst
setup (with recovery) and the worst hold (with removal) slack of one corner,
timed with that corner's Liberty alone. A missing or unreadable report, a
tool error, or any warning of ``check_setup`` other than RST_N's missing
input delay makes it fail.

The results below come from the bench ``flow`` (``signoff sim
signoff/weydet.toml flow --corner tt``) on this revision, and, for the two
earlier states, from the same bench or ``flow/run.sh`` on copies.

===========================  ==============  ==============  ==============
Figure                       one delay gate  one delay gate  two delay gates
                             on READY, no    on READY, with  on READY, with
                             rate count      the rate count  the rate count
===========================  ==============  ==============  ==============
violations                   0               0               0
slack_slow_ns                -0.152          -0.158          0.296
slack_fast_ns                -0.049          -0.057          0.123
cells after synthesis        188             369             369
die                          129.1 um        161.7 um        161.7 um
wall time, CPU time          200 s, 313 s    103 s, 123 s    97 s, 117 s
===========================  ==============  ==============  ==============

With one delay gate on READY both runs failed on one path only, CMP into
the SAR registers (``trial`` and ``CODE``). At the slow corner the CMP input
buffer, a fanout buffer and two gates take about 0.7 ns against 0.46 ns of
READY tree latency less 0.2 ns of setup, so the control needs a lead of
about 0.5 ns (0.21 ns at the fast corner) where one gate gave 0.34 ns
(0.15 ns). The flow's repair finds no fix for it, so the top level now
puts a second sg13g2_dlygate4sd3_1 on READY. Both worst slacks are now hold
checks, and every setup path has at least 3.1 ns.

What is not checked
-------------------

The KLayout deck runs with its global density rules switched off
(``densityRules=false``). Those rules bound the Activ, GatPoly and metal
density of the whole chip or of 800 um windows, and the chip's own fill
meets them. A block of 162 um with no Activ or GatPoly fill can't. The flow's
own ``make drc``, which runs the deck with density rules, found 15 items on
the routed control with the rate count, every one a global density rule
(AFil, GFil, Mx.j/k, MxFil, TMx.c/d), and no other.

The flow's ``make lvs`` fails as installed, so no LVS is run here.
