Detector pair layout
====================

The detector pair is drawn by ``layout/detpair.py``, which places the kit's
npn13G2 cell and the kit's nmos, cmim and rppd PCells by hand and joins them
with straight wires. ``make layout`` writes ``build/layout/detpair.gds``, and
``make doc/detpair_layout.png`` draws the picture below from it. Matching, not
area, sets the floorplan, so every unit that carries an RF or a tone current
has its twin at the same distance from the vertical centre line.

.. image:: detpair_layout.png
   :width: 60%

Floorplan
---------

From the top down the cell holds the hold capacitor quad, the two detector
transistors with their base resistors, the sink row, the base bias resistor
and the VB capacitor. The outputs leave the quad on two TopMetal2 buses in the
channel between its rows, and run down to the sink row on Metal4 trunks at the
left (OUTRF) and right (OUTTN) edges.

==================  ===========================  ==================================
Group               Pattern                      Units
==================  ===========================  ==================================
Hold capacitors     ``D A B B A D`` over         cap_cmim 9.08 x 9.08 um, 0.125 pF,
                    ``D B A A B D``              four a side, four dummies
Sink row            ``D A B B A M A B B A D``    sg13_lv_nmos 1.54u/2u for A and B,
                                                 2u/2u for M, two dummies
Detectors           ``A B``                      npn13G2 (kit cell), same orientation
Base resistors      one each side of the pair    rppd 0.5u x 19u, mirrored
==================  ===========================  ==================================

A is the RF side (OUTRF), B the tone side (OUTTN), M the base bias mirror
(xmb) and D a dummy with every terminal on VSS. The quad is a cross-coupled
common centroid in both directions, so a linear gradient of the MIM
thickness moves both hold capacitors alike. The sink row is mirror symmetric
about xmb, which sits at the common centroid of both emitter sinks. Both
dummies of the row and the outer columns of the quad give the end units the
same neighbours as the inner ones.

The two detector transistors sit side by side in the same orientation, 7.4 um
apart. With one emitter each they cannot be split, so their matching rests on
the kit cell and on equal surroundings. The VB line reaches both base
resistors from one Metal4 trunk on the centre line.

Size and wiring
---------------

The cell is 81.2 um wide and 103.6 um high (8411 um\ :sup:`2`). Magic finds
119.2 fF of wiring capacitance in all. The outputs run on separate layers
where they cross, and the VB bus lies between the two output buses in the
sink row over the same length on either side.

Verification
------------

All figures come from one ``signoff run signoff/detpair.toml -j 2`` on the
extracted pair. ``pair_mismatch`` drives both bases at 50 mV peak, 2.4 GHz,
through R' = 617 ohm and C_S, with VBN from the bias block and the S/H of
each side as load.

=========================  ===============================================
Check                      Result
=========================  ===============================================
DRC (kit KLayout deck)     0 errors
LVS (Magic, netgen)        29 devices and 7 ports match
pair_mismatch, tt, 50      3-sigma -0.45 to +0.24 mV (limit +-1.5 mV),
samples                    mean -0.11 mV, sigma 0.11 mV
pair_mismatch, nominal     offset -0.107 mV (tt), -0.109 mV (ss_cold),
                           -0.111 mV (ff_hot)
Planted layout fault       caught by LVS
=========================  ===============================================

The rest offset (static_mv) spreads with a sigma of 3.7 mV over the same 50
samples. It is set mostly by the Vbe and sink mismatch, and the comparator's
auto-zero removes it. On the schematic the nominal offset is -0.054 mV at
tt, so the drawn wiring adds about 0.05 mV.

One mismatch sample takes 6.6 CPU seconds, so the 50 samples take about
5.5 CPU minutes.

Self-heating
------------

The schematic sets selft=0 on both npn13G2, but the extracted netlist names
only the device and its emitter count, so every run on the drawn pair keeps
the kit's default self-heating. At 15 uW a side this lifts the junctions by
about 0.2 K and moves no figure that we could see. It does make the operating
point harder to find: the conversion at ff_hot and the sleep bench start the
two thermal nodes at zero with a node set, without which they found none.
