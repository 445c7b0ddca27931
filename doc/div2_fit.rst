DIV2 fit study
==============

DIV2 divides a clock by two. Q toggles on every rising edge of CLK, and
RESET_B low clears Q at once, whatever CLK does. This chapter lays DIV2 out on
paper in the row template (see *scant clock cell library: architecture*,
sections Row template and Placement and routing) to find out whether the
template holds the library's largest flop before the first cell is built. It
is a study on paper. Nothing was drawn in Magic or simulated for it, and the
generated cell may differ in device order and wiring. Only the counts and
rule arithmetic below are meant to carry over. The searches over device
orders that it reports were run with one-off CP-SAT scripts that are not part
of the project, and they cover only the orders and widths they were run on.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - clock, Q toggles on the rising edge
   * - RESET_B
     - input
     - asynchronous clear, active low
   * - Q
     - output
     - divided clock
   * - VPWR, VGND
     - supply
     - rails
   * - VPB, VNB
     - body
     - n-well and substrate

Circuit
-------

DIV2 is a static master-slave flop whose input is taken from the slave's
inverted output ``qn``, so it toggles. Two local inverters make ``ckb`` and
``ck`` from CLK. The master is a clocked inverter from ``qn`` to ``m1`` that
is on while CLK is low, an inverter from ``m1`` to ``m2``, and a clocked
NAND2 of ``m2`` and RESET_B that drives ``m1`` while CLK is high. The slave is
a transmission gate from ``m2`` to ``s1`` that is on while CLK is high, a
NAND2 of ``s1`` and RESET_B that drives ``qn``, and a clocked inverter from
``qn`` back to ``s1`` that is on while CLK is low. An inverter drives Q from
``qn``.

In normal operation the master follows ``m1 = not qn`` while CLK is low. At
the rising edge the master closes, the transmission gate opens and ``qn``
takes the inverse of its old value, so Q toggles. While RESET_B is low the
slave NAND2 holds ``qn`` high and Q low in either clock phase. The master's
clocked NAND2 holds ``m1`` high while CLK is high, so ``s1`` stays low and Q
does not change when RESET_B is released with CLK high. The first rising edge
after the release sets Q.

Devices
-------

Every device has one finger. N devices are 0.42 um and P devices 0.84 um,
the library's unit sizes. The feedback devices would normally be narrower,
but two fingers that meet at a shared diffusion column must have the same
width (see Rules that the template does not state yet), so a narrower
feedback device would cost a diffusion break. The sizing loop can still
narrow a whole diffusion island.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Drain
     - Gate
     - Source
     - Fingers x width (um)
   * - MN1
     - sky130_fd_pr__nfet_01v8
     - ckb
     - CLK
     - VGND
     - 1 x 0.42
   * - MP1
     - sky130_fd_pr__pfet_01v8_hvt
     - ckb
     - CLK
     - VPWR
     - 1 x 0.84
   * - MN2
     - sky130_fd_pr__nfet_01v8
     - ck
     - ckb
     - VGND
     - 1 x 0.42
   * - MP2
     - sky130_fd_pr__pfet_01v8_hvt
     - ck
     - ckb
     - VPWR
     - 1 x 0.84
   * - MN4
     - sky130_fd_pr__nfet_01v8
     - m1
     - qn
     - n1
     - 1 x 0.42
   * - MN3
     - sky130_fd_pr__nfet_01v8
     - n1
     - ckb
     - VGND
     - 1 x 0.42
   * - MP4
     - sky130_fd_pr__pfet_01v8_hvt
     - m1
     - qn
     - p1
     - 1 x 0.84
   * - MP3
     - sky130_fd_pr__pfet_01v8_hvt
     - p1
     - ck
     - VPWR
     - 1 x 0.84
   * - MN5
     - sky130_fd_pr__nfet_01v8
     - m2
     - m1
     - VGND
     - 1 x 0.42
   * - MP5
     - sky130_fd_pr__pfet_01v8_hvt
     - m2
     - m1
     - VPWR
     - 1 x 0.84
   * - MN6
     - sky130_fd_pr__nfet_01v8
     - m1
     - ck
     - n2
     - 1 x 0.42
   * - MN7
     - sky130_fd_pr__nfet_01v8
     - n2
     - RESET_B
     - n3
     - 1 x 0.42
   * - MN8
     - sky130_fd_pr__nfet_01v8
     - n3
     - m2
     - VGND
     - 1 x 0.42
   * - MP6
     - sky130_fd_pr__pfet_01v8_hvt
     - m1
     - ckb
     - p2
     - 1 x 0.84
   * - MP7
     - sky130_fd_pr__pfet_01v8_hvt
     - p2
     - m2
     - VPWR
     - 1 x 0.84
   * - MP8
     - sky130_fd_pr__pfet_01v8_hvt
     - p2
     - RESET_B
     - VPWR
     - 1 x 0.84
   * - MN9
     - sky130_fd_pr__nfet_01v8
     - s1
     - ck
     - m2
     - 1 x 0.42
   * - MP9
     - sky130_fd_pr__pfet_01v8_hvt
     - s1
     - ckb
     - m2
     - 1 x 0.84
   * - MN10
     - sky130_fd_pr__nfet_01v8
     - qn
     - s1
     - n4
     - 1 x 0.42
   * - MN11
     - sky130_fd_pr__nfet_01v8
     - n4
     - RESET_B
     - VGND
     - 1 x 0.42
   * - MP10
     - sky130_fd_pr__pfet_01v8_hvt
     - qn
     - s1
     - VPWR
     - 1 x 0.84
   * - MP11
     - sky130_fd_pr__pfet_01v8_hvt
     - qn
     - RESET_B
     - VPWR
     - 1 x 0.84
   * - MN12
     - sky130_fd_pr__nfet_01v8
     - s1
     - qn
     - n5
     - 1 x 0.42
   * - MN13
     - sky130_fd_pr__nfet_01v8
     - n5
     - ckb
     - VGND
     - 1 x 0.42
   * - MP12
     - sky130_fd_pr__pfet_01v8_hvt
     - s1
     - qn
     - p3
     - 1 x 0.84
   * - MP13
     - sky130_fd_pr__pfet_01v8_hvt
     - p3
     - ck
     - VPWR
     - 1 x 0.84
   * - MN14
     - sky130_fd_pr__nfet_01v8
     - Q
     - qn
     - VGND
     - 1 x 0.42
   * - MP14
     - sky130_fd_pr__pfet_01v8_hvt
     - Q
     - qn
     - VPWR
     - 1 x 0.84

That is 28 devices, 14 in each row. In the clocked inverters the clock
device sits on the rail side, because that order lets the N and P gate
columns line up (see Placement).

Placement
---------

Gate columns are at x = 0.23 + 0.46 k and diffusion columns at x = 0.46 k, so
a cell of n sites has n - 2 gate columns that can carry a device. In each row
the device graph (nets as nodes, devices as edges) has four nets of odd degree
(``ckb``, ``ck``, ``qn`` and Q in the N row, ``ckb``, ``ck``, ``p2`` and Q in
the P row), so each row needs two diffusion islands and one break. A break
costs two sites, because the two end diffusions reach 0.125 um past their
contact columns and difftap.3 asks for 0.27 um between them, which makes
0.52 um and pushes the next contact column 0.92 um further on. The least
width is therefore 14 + 2 gate columns, which is 18 sites.

A break is only useful for wiring when the N and P breaks fall in the same
columns (see Wiring across the band). A search over every order of the 28
devices, with all four stack orders of each series stack, finds no order with
aligned breaks at 18 sites. At 20 sites it finds orders with three islands.
The one below is the densest. A star marks a diffusion contact, and a net
without one is an uncontacted node inside a stack.

::

     x     N row           P row           gate
   0.46   ckb *           ckb *
   0.69   MN1             MP1             CLK
   0.92   VGND *          VPWR *
   1.15   MN8             MP7             m2
   1.38   n3              p2 *
   1.61   MN7             MP8             RESET_B
   1.84   n2              VPWR *
   2.07   MN6             MP13            ck
   2.30   m1 *            p3
   2.53   MN4             MP12            qn
   2.76   n1              s1 *
   2.99   MN3             MP9             ckb
   3.22   VGND *          m2 *
   3.45   MN5             MP5             m1
   3.68   m2 *            VPWR *
   3.91   MN9             MP3             ck
   4.14   s1 *            p1
   4.37   MN12            MP4             qn
   4.60   n5              m1 *
   4.83   MN13            MP6             ckb
   5.06   VGND *          p2 *
   5.29   (break, no poly)
   5.52   (break, free column)
   5.75   (break, no poly)
   5.98   VGND *          qn *
   6.21   MN11            MP11            RESET_B
   6.44   n4              VPWR *
   6.67   MN10            MP10            s1
   6.90   qn *            qn *
   7.13   (break, no poly)
   7.36   (break, free column)
   7.59   (break, no poly)
   7.82   Q *             Q *
   8.05   MN14            MP14            qn
   8.28   VGND *          VPWR *
   8.51   MN2             MP2             ckb
   8.74   ck *            ck *
   9.20   cell edge

Every gate column carries the same net in both rows, so no column needs two
gate contacts. The net ``p2`` has contacts at x = 1.38 and 5.06 um and is
joined above the band.

Gate contacts
-------------

Every gate column has its contact in the gate-contact band, with the licon at
y 0.875 to 1.045, the poly pad at y 0.795 to 1.125 (0.27 um wide) and the li1
pad at y 0.795 to 1.125 (0.17 um wide), as the template first stood. The
template now lowers the li1 pad to 0.765 (see Conclusion). The arithmetic for
one pad is as follows.

.. list-table::
   :header-rows: 1

   * - Rule (value)
     - Between
     - Distance
   * - licon.14 (0.19)
     - licon and N diffusion, top at most 0.235 + 0.45 = 0.685
     - 0.875 - 0.685 = 0.19
   * - licon.9 with psdm.5a (0.235)
     - licon and P diffusion, bottom at least 1.28
     - 1.28 - 1.045 = 0.235
   * - poly.4 (0.075)
     - poly pad and N diffusion
     - 0.795 - 0.685 = 0.11
   * - poly.4 (0.075)
     - poly pad and P diffusion
     - 1.28 - 1.125 = 0.155
   * - li.3 (0.17)
     - li1 pad and N contact li1 (top 0.335 + 0.17 + 0.08 = 0.585)
     - 0.795 - 0.585 = 0.21
   * - li.6 (0.0561 um²)
     - li1 pad area
     - 0.17 x 0.33 = 0.0561

Pads on neighbouring gate columns are 0.46 - 0.27 = 0.19 um apart, and
poly.2 asks for 0.21 um. Island 1 has ten contacted gates in a row, so the
template's first rule (each pad moves 0.01 um away from the other) cannot be
applied to a pad with a contacted neighbour on both sides. A run of m pads
is placed instead with pad j (j = 0 to m - 1) moved by 0.02 j - 0.01 (m - 1)
um. Neighbours in the run are then 0.19 + 0.02 = 0.21 um apart. The outer pad
moves by 0.01 (m - 1) um towards a neighbour whose poly has no pad, and
poly.2 to that poly holds while 0.46 - 0.135 - 0.075 - 0.01 (m - 1) >= 0.21,
that is for m up to 5. Licons stay at least 0.46 - 0.17 - 0.02 = 0.27 um
apart (licon.2 asks for 0.17) and li1 pads 0.29 - 0.02 = 0.27 um (li.3). A
run longer than five must therefore be broken by a gate that has no band pad,
which island 1 does not have.

The order above needs no second contact position, since no column has
different gate nets in its two rows. No such position exists for a column
with devices in both rows anyway. Above and below the band the column is
gate, and a second licon stacked in the band needs, with the poly pad
enclosing the licon by 0.05 um vertically and 0.08 um sideways (licon.8 and
licon.8a), 0.19 + 0.17 + 0.05 + 0.21 + 0.05 + 0.17 + 0.235 = 1.075 um between
the diffusions. That leaves N + P <= 2.38 - 0.47 - 1.075 = 0.835 um, which is
below the library's least pair of 0.42 + 0.42 um (the kit's models bin
nfet_01v8 from 0.42 um, as the design review notes).

Wiring across the band
----------------------

A net whose N and P contacts must meet crosses the band on li1, and the
crossing is 0.17 um wide. At a diffusion column its edge is 0.23 - 0.085 =
0.145 um from the gate columns on either side, and a li1 pad there reaches
0.085 um from its centre, so the two are 0.06 um apart where li.3 asks for
0.17. Moving the pad does not help, because poly.2 to the next gate's poly
stops the pad at 0.04 um. A crossing at a diffusion column therefore takes
the band pads of both neighbouring gates. A crossing at a gate column takes
that gate's own pad and needs an uncontacted diffusion column beside it in
both rows, since a li1 jog from the contact to the gate column comes
0.06 um from the next contact's li1.

Crossings that cost no pad exist at three kinds of place:

* the edge gate columns x = 0.23 and W - 0.23, when the first or last contact
  column carries the crossing net in both rows,
* the gate columns of an aligned break, next to an island end that carries
  the net in both rows,
* the middle column of an aligned break, which has no diffusion and no poly
  within 0.46 um.

Above the band, li1 can run along the row at y 1.295 to 1.625 um, 0.17 um
above the pads (li.3) and 0.17 um below P contact li1 that starts at
1.795 um. This lane exists only where every P finger has a single contact
(licon at y 1.875 to 2.045). The template as it first stood put a second
contact on a 0.84 um finger (licon at y 1.535 to 1.705), whose li1 reached
down to 1.455 um and closed the lane, so it now takes one contact a finger.
Below the band there is no lane, because N contact li1 ends at 0.585 um and
the pads start 0.18 um higher.

mcon can reach four of the five free met1 tracks. On y = 0.51 the mcon (y
0.425 to 0.595) sits on N contact li1 raised to 0.595, still 0.20 um below
the pads. On y = 0.85 it sits on a band pad whose li1 is lowered to 0.765,
0.18 um above N contact li1. On y = 1.53 it sits on the li1 lane, and on y =
1.87 on P contact li1 lowered to 1.785. The L1M1 landing is 0.29 x 0.23 um,
so landings on neighbouring tracks are 0.34 - 0.23 = 0.11 um apart (met1.2
asks for 0.14) and mcons 0.17 um apart (mcon.2 asks for 0.19). Landings on
neighbouring tracks must be at least 0.46 um apart in x. Track y = 1.19 can
take no mcon without one of these conflicts.

In the order above the wiring goes as follows.

.. list-table::
   :header-rows: 1

   * - Net
     - Crossing
     - Joined to its gates by
   * - ckb
     - x = 0.23 (edge column)
     - li1 lane to the pads at 2.99, 4.83, and met1 to 8.51
   * - ck
     - x = 8.97 (edge column)
     - met1 to the pads at 2.07 and 3.91
   * - Q
     - x = 7.59 (break)
     - pin on the crossing
   * - qn
     - x = 7.13 (break)
     - met1 to the pads at 2.53, 4.37, li1 lane to 8.05
   * - m1, m2, s1
     - none found
     - none

The N contacts of ``m1`` (2.30), ``m2`` (3.68) and ``s1`` (4.14) sit between
gates that all need band pads, and none of those gates has a neighbour on the
same net to share a poly strap with. Crossing at the contact would take two
pads each. The only free crossing inside reach is the middle of the first
break at x = 5.52, and all three nets would need the track at y = 0.51 to get
there over overlapping spans (2.30 to 5.52, 3.68 to 5.52, 4.14 to 5.52). The
order cannot be wired. Every order at 20 sites has a cut across the row that
six nets must pass, while a cell offers five lanes (the li1 lane and the four
met1 tracks that mcon reaches), and the band level can carry a net along the
row only where no pad of another net stands within 0.23 um. The search finds
orders with at most five nets across every cut from 22 sites on, but none of
the orders that were tried at 22, 24 and 26 sites could be wired either, with
or without the met1 crossing of change 2 below.

The pins are CLK on its band pad at (0.69, 0.85), RESET_B on its band pad at
(6.21, 0.85) and Q on the crossing at (7.59, 1.53). A pin on a band pad needs
its li1 lowered to 0.765 um so that the router's mcon (y 0.765 to 0.935)
lies inside it. Each pin point needs no other met1 within 0.23 um in x on its
track and no landing within 0.46 um in x on the tracks beside it.

Width and area
--------------

.. list-table::
   :header-rows: 1

   * - Cell
     - Width
     - Height
     - Area (um²)
     - Of dfrtp_1
   * - sky130_fd_sc_hd__dfrtp_1 (LEF SIZE)
     - 9.20
     - 2.72
     - 25.02
     - 100 %
   * - DIV2, device bound, 18 sites
     - 8.28
     - 2.38
     - 19.71
     - 79 %
   * - DIV2, aligned breaks, 20 sites
     - 9.20
     - 2.38
     - 21.90
     - 88 %
   * - DIV2, five nets per cut, 22 sites
     - 10.12
     - 2.38
     - 24.09
     - 96 %
   * - DIV2, 24 sites
     - 11.04
     - 2.38
     - 26.28
     - 105 %

Conclusion
----------

DIV2 does not fit with the template as it first stood. The device count
allows 18 sites, aligned breaks need 20, and no wiring of DIV2 was found at
20 to 26 sites, because every li1 crossing of the band inside an island takes
two gate contacts. The template has therefore been changed before the first
cell, as follows, and the three cells built so far were drawn and signed off
with the changes.

#. Each finger takes one diffusion contact, on its row-edge side (P licon at
   y 1.875 to 2.045 um), so that li1 can run along the row at y 1.295 to
   1.625 um above the band (``contact_row`` in ``scant/layout/geometry.py``).
#. The li1 of a band pad reaches down to y 0.765 um, so that a pin on a pad
   holds the router's mcon square on the track y = 0.85 um. The generator now
   refuses a pin whose li1 does not hold that square (``BAND_LI``).
#. A run of up to five band pads on neighbouring gate columns is placed with
   pad j moved by 0.02 j - 0.01 (m - 1) um, and a longer run is refused. On
   the dense columns that came later, this became the pad pitch of 0.48 um
   between pads of different nets, which holds for a pad anywhere in the
   band.

Two results of this study were left to the placer and router, which came
later (see Placed and routed below). A met1 jumper may cross the band at a
diffusion column. Its mcons
sit at y 0.425 to 0.595 on the N contact li1 and at y 1.785 to 1.955 on the P
contact li1, and its met1 is 0.23 um wide from y 0.365 to 2.015, 0.195 um
from each rail (met1.2 asks for 0.14). Such a crossing costs no band pad, but
it closes all five free tracks at that x, and no pin point may lie within
0.23 um of it in x. The placer must also take the wiring into account,
because the least width by device count does not wire.

DIV2 is planned at 22 sites, the least width at which every cut is passed by
at most five nets. That is 24.09 um², 96 % of dfrtp_1. The width is not
established, and it stays open on the pending list
(``own:study:div2_fit``) until the placer and router wire DIV2. If they find
no wiring at 22 sites, the next step is 24 sites, which is larger than
dfrtp_1 and should instead reopen the choice of row height.

Placed and routed
-----------------

The placer and router of the dense columns have laid this study's DIV2 out
twice, first as one flat model and then by blocks. Neither found a routed
DIV2.

The flat model
~~~~~~~~~~~~~~

The 28 devices of the table above (``tests/cases/layout/DIV2.toml``) were
given to the placer and router as one cell, with a limit of 100 000
conflicts a solve, in ``make div2-width`` as it stood on commit 3c7d531. The
search started from this study's order of 20 sites (the Placement section),
given in the case file as a start that the placer may leave. The run took 9
minutes on one core and gave the following. An earlier run, on the router
that feeds an access point from any contact or pad, took 8 minutes and
proved a lower bound of 15 sites.

.. list-table::
   :header-rows: 1

   * - Step
     - Result
   * - This study's order, with the orders held
     - 18 sites, proved the least for that order, with three breaks. The
       dense columns take the order two sites narrower than the site grid.
   * - Routing of that placement
     - proved unroutable after 1 669 conflicts, so its order is cut from the
       placement model. The start route still breaks 2 569 rules, and the
       model, with nothing of it held, finds no route. The earlier runs gave
       the same
   * - Placement model, every order
     - stopped at the limit of 100 000 conflicts with no other placement
       found and a lower bound of 16 sites

By blocks
~~~~~~~~~

DIV2's topology (``scant/cells/div2.py``) splits these devices into six
blocks of at most 6 devices: the clock inverters, the master's input half
(its clocked inverter and the inverter to m2) and feedback half (the clocked
NAND2), the slave's input half (the transmission gate and the NAND2) and
feedback half (the clocked inverter), and the output inverter, which has
CLKINV_1's sizes. ``make div2-width`` places and routes each block alone,
abuts the blocks in every order and orientation, and routes the cell whole
(see the README, section Cells by blocks).

The run on 2026-12-20 on commit 417c716 took about 25 minutes on one core
and gave the following.

.. list-table::
   :header-rows: 1

   * - Step
     - Result
   * - Each block placed and routed alone
     - clock 3 sites, master_in 6, master_back 5, slave_in 6, slave_back 4
       and output 3, 27 sites in all (29.6 um², 1.18 times dfrtp_1). Every
       width is the least that its placement model allows, except
       master_in's, whose 12 placements at 5 sites each proved unroutable and
       whose first routed one site wider, so that width is only the least
       found
   * - Blocks abutted
     - no two blocks can share a column, because at every touching pair the
       nets differ or a block's two rows end at different x, so all 46 080
       orders and orientations are 27 sites wide. No boundary is crossed by
       more than 5 nets, against 10 tracks
   * - Whole route
     - the four orders tried, the blocks in the circuit's order (clock,
       master, slave, output) with the slave feedback and output blocks each
       as placed or mirrored, were each proved unroutable, and the count of 4
       orders ran out

DIV2 therefore has no routed layout, and its least width is not proved. In
the routes of the blocks alone, the master's two blocks and the slave's input
block each join an output net's N and P contacts by a met1 jumper across the
band, which closes all five met1 tracks at its x (see Wiring across the
band). The nets that pass through such a block in the whole cell then have
only li1 there. That is the likely reason, not a proved one. The 22 sites of
the plan are neither confirmed nor refuted, and ``own:study:div2_fit`` stays
on the pending list with these figures.

Rules from this study
---------------------

The following numbers come out of this study. The table says where each is
held now.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Rule
     - Held by
   * - Diffusion break
     - two sites (0.92 um between contact columns)
     - 2 x 0.125 + 0.27 = 0.52 > 0.46 (difftap.3)
     - the site grid of the strips, placer open
   * - Poly beside an island end
     - none in that row's height on the next gate column
     - 0.23 - 0.125 - 0.075 = 0.03 < 0.075 (poly.4)
     - the generator, which refuses a band contact whose row has no gate
   * - Width step along a shared diffusion column
     - not allowed, a step needs a break
     - 0.075 + 0.25 + 0.075 + 0.075 = 0.475 > 0.46 (poly.7, poly.4)
     - the generator, which refuses a strip of unequal widths
   * - Run of band pads
     - at most five, pad j moved by 0.02 j - 0.01 (m - 1) um
     - poly.2 (0.21)
     - on the dense columns, the pad pitch of 0.48 um (``PAD_PITCH``) and the
       generator's band check
   * - li1 crossing at a diffusion column
     - no band pad on either neighbouring gate column
     - 0.06 < 0.17 (li.3)
     - router open
   * - Pin on a band pad
     - pad li1 lowered to y 0.765 um
     - router mcon inside the pin, 0.18 um to N contact li1 (li.3)
     - ``BAND_LI`` and the generator's pin check

Note that the kit's Magic deck checks poly.7 for ``scpfet`` but not for
``scpfethvt``, so a width step in the P row would pass Magic's DRC. The
generator refuses it itself.
