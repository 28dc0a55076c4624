Drawn core
==========

dilas_core, the comparator (dilas_comp) and its bias mirror (dilas_bias), is drawn by
layout/dilas_core.py, a klayout.db script. ``make layout`` (part of ``make``) writes
build/layout/dilas_core.gds, which is never committed. The script draws every transistor
as fingers of diffusion, poly, contacts and local interconnect, every resistor as a
res_high_po strip with its implant and head contacts, and its own straight met1 and met2
wires, placed by the script itself. It uses no kit PCell and no general router.

.. image:: dilas_core.png

The picture is made by ``make picture`` (scripts/layout_png.py) from the GDS of the same
build. It shows the n-well, diffusion, taps, poly, the resistor markers, local interconnect,
met1 and met2.

Floorplan
---------

Each device group sits in its own tap ring: p+ around NMOS and the resistors, n+ in the
n-well around PMOS. The groups are stacked between the VSS rail (met1, bottom) and the VIN
rail (met1, top) and are aligned on their right edge. Between two neighbouring groups runs
a channel of horizontal met2 tracks. Each group reaches the channel on one side of it with
met1 stubs from its drain and source regions, and the channel on its other side with stubs
from its gate pads. A net that both neighbours use gets one track in their channel, unless
the stubs of the two groups would touch, and tracks of one net in several channels are
joined by a vertical met1 trunk on the right. In the channels and among the trunks, signal
nets alternate with bias and supply nets where there are enough of them.

The groups are ordered so that the nets which set the comparator delay run between
adjacent groups. The decision row is drawn upside down, and the gates on the decision nodes
(A, B) are contacted on the drain side of the diffusion, so that every pin of A and of B
lies in the one channel that the decision row shares with the PMOS loads, and neither net
needs a trunk. The decision nodes still carry about 7 to 9 fF of wiring each, against the
2 fF that the schematic once estimated, and they set most of the comparator delay. A tail of
six units bought back part of that delay, at 3.2 uA more of input current at tt, and gave
way to four units again (doc/records.rst).

.. list-table::
   :header-rows: 1

   * - Group, from the bottom
     - Devices
     - Arrangement
   * - Resistors
     - xr1 to xr4
     - four res_high_po strips (0.35 um by 25 um) side by side, joined head to head, with a dummy strip tied to VSS at each end
   * - NMOS bias
     - xmt1 to xmt4, xmd, xmn1, xmn2a to xmn2d
     - w=1 l=4 fingers on NBIAS, the four tail units sharing their VSS sources
   * - Input pair, row 1
     - xm1, xm2
     - ABBA, each unit two 2 um fingers around its drain, a dummy at each end
   * - Input pair, row 2
     - xm1, xm2
     - BAAB above row 1, so the two rows form a common centroid
   * - PMOS loads
     - xm3, xm4, xm3a, xm4a
     - two 0.7 um fingers each, in the order xm3 xm4 xm3a xm4a xm4a xm3a xm4 xm3, a dummy at each end
   * - NMOS decision and buffer
     - xms, xm17, xm13, xm5 to xm8, xm9, xm10, xm15
     - decision stage interdigitated as xm5 xm7 xm6 xm8 (diode, cross, cross, diode)
   * - PMOS buffer and mirror
     - xmp1, xmp2, xm11, xm12, xm14
     - beta-multiplier mirror interdigitated as xmp1 xmp2 xmp2 xmp1 in 0.5 um fingers
   * - PMOS start-up
     - xmu1 to xmu3
     - regular-VT l=20 stack in one diffusion

Dummies have drain, source and gate on one net, so LVS drops them. Split devices sum to
the width of their schematic device, which LVS compares after merging parallel fingers.
The decision stage is interdigitated by device, not by finger, because xm5 and xm8
(0.42 um) and xm6 and xm7 (0.47 um) have no common finger width.

Ports
-----

Every port is a met2 label with a pin shape at the right edge of the cell, named as in
blocks/dilas_core.spice.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - VIN
     - supply, on the top rail
   * - VSS
     - ground, on the bottom rail
   * - VREF
     - gate of xm1 (comparator INP)
   * - VOUT
     - gate of xm2 (comparator INN)
   * - UP
     - comparator output

Figures
-------

The figures below come from the extracted layout of this script, with four tail units and
a level-shift device (xm17) of 4 um, in ``signoff run signoff/dilas_core.toml`` of 2026-12-26
(offset, DRC, LVS, area and wiring), and in
``signoff sim signoff/dilas_core.toml comp_offset --corner CORNER --samples 0`` (delay,
hysteresis and buffer current), with the schematic of blocks/dilas_core.spice, which has no
wire loads, for comparison (the same command with ``--schematic``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted
     - Schematic
   * - DRC errors, KLayout and Magic
     - 0
     -
   * - LVS
     - 38 devices and 5 ports match
     -
   * - Cell area
     - 6720.0 um2
     -
   * - Wiring capacitance
     - 294.1 fF
     -
   * - Offset, mean +- 3 sigma of 30 samples, tt
     - -11.94 to +10.33 mV
     -
   * - Delay, slower edge, tt / ss_hot / ss_cold / ff_cold
     - 122.1 / 137.5 / 137.0 / 111.7 ns
     - 76.4 / 86.0 / 81.9 / 69.3 ns
   * - Hysteresis, tt
     - 4.80 mV
     - 4.29 mV
   * - Buffer current, tt
     - 1.65 uA
     - 1.65 uA

Earlier versions of this script read -12.46 to +10.63 mV with six tail units, and with
four tail units and a level-shift device of 5 um -13.10 to +11.94 mV with the present
wiring, and -11.51 to +13.49 mV and -15.67 to +14.74 mV with other wiring, in the same
command. Their offset without mismatch is under
0.01 mV, so the differences lie in the mismatch draws, which follow the fingers of the
extracted netlist in their order. With 30 samples the sigma estimate has about 13 % error.

Sign-off
--------

signoff/dilas_core.toml (kind analog) runs DRC in KLayout and in Magic, LVS in netgen
against blocks/dilas_core.spice, a capacitance-only extraction and the offset row (30
fixed-seed samples at tt) on the extracted netlist. signoff/dilas.toml carries the layout
key of dilas_core, so every bench there simulates the core extracted in the same run. The
schematic carries no estimated wire loads any more, since the extraction replaces them.

The layout fault, core_tail_open in signoff/dilas_core.toml, is a slip in the layout
script alone that leaves two tail fingers unconnected, and LVS must refuse it. The circuit
fault comp_pair_width in signoff/dilas.toml types input device xm2 as 6 um in both the
schematic and the layout script, and its build step redraws the layout, so the offset row
rejects it on the extracted core. It is not repeated in signoff/dilas_core.toml, whose
offset row judges the same extracted netlist.
