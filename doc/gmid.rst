gm/ID tables
============

The OTA is sized by gm/ID, each device at the corner that is worst for it, so
the sizing tool reads the small-signal quantities of ``nfet_01v8`` and
``pfet_01v8`` from tables swept once per corner. ``make tables`` writes four
tables per corner into ``build/gmid/CORNER/DEVICE_WIDTH.csv``, and
``lib/gmid.tcl`` reads a table and interpolates in it. The tables are built,
never committed.

The sky130 models are binned by the width of one finger, so a table describes
only devices drawn with fingers of the width that it was swept at. The sizer
therefore draws every device in whole fingers of a swept width: 10 µm for the
nfets and 20 µm for the pfets, both inside the widest bin of each model (7 µm
and up), and the two triode devices of the cascode bias at their own width.
The pfets take the wider finger because they carry the fold currents, which
keeps the fold sources at 13 fingers and the pfet cascodes at 9.

.. list-table::
   :header-rows: 1

   * - table
     - device
     - finger width
     - lengths
     - drawn as
   * - nfet_10
     - nfet_01v8
     - 10 µm
     - 0.15, 0.25, 0.5, 1 and 2 µm
     - every nfet of ota_fc but xb10
   * - pfet_20
     - pfet_01v8
     - 20 µm
     - 0.15, 0.25, 0.5, 1 and 2 µm
     - every pfet of ota_fc but xb5
   * - nfet_1.5
     - nfet_01v8
     - 1.5 µm
     - 2 µm
     - xb10, the nfet cascode gate's triode device
   * - pfet_5
     - pfet_01v8
     - 5 µm
     - 2 µm
     - xb5, the pfet cascode gate's triode device

Each table is one ngspice deck (``gmid/tables.tcl`` writes the deck and turns
the raw files into the table). The deck holds one instance of the device for
each length and body bias, on a common gate and drain and each on a body
source of its own, and sweeps VGS inside VDS twice, once over each VDS span
below. It loads the models once, on the same includes that signoff writes for
the corner (the ``continuous/parameters_*``, ``models_*``,
``corners/PROCESS.spice`` and ``rescap/res_*__cap_*`` files), and runs in one
thread (``num_threads=1``, with ``ngbehavior=hsa`` as signoff sets it).

Contents
--------

The header gives the four key columns and then the VGS axis, and each row
holds one quantity of one L, VSB and VDS along that axis. The per-micron
quantities are the values of one device of the table's width with nf = 1,
divided by that width.

.. list-table::
   :header-rows: 1

   * - column
     - unit
     - content
   * - l_um
     - µm
     - drawn channel length
   * - vsb_v
     - V
     - source to body
   * - vds_v
     - V
     - drain to source
   * - quantity
     -
     - the name of the row's quantity, below
   * - one column for each VGS of the header
     - V
     - the quantity at that gate to source voltage

.. list-table::
   :header-rows: 1

   * - quantity
     - unit
     - content
   * - id_a_per_um
     - A/µm
     - drain current per width (``@m...[id]``)
   * - gm_s_per_um
     - S/µm
     - transconductance per width (``[gm]``)
   * - gds_s_per_um
     - S/µm
     - output conductance per width (``[gds]``)
   * - cgg_f_per_um
     - F/µm
     - total gate capacitance per width (``[cgg]``)
   * - vdsat_v
     - V
     - saturation voltage (``[vdsat]``), not divided by the width

.. list-table::
   :header-rows: 1

   * - axis
     - values
     - points
   * - L
     - as listed for the table
     - 5 or 1
   * - VSB
     - 0, 0.1, 0.2, 0.3, 0.4, 0.9 and 1.3 V
     - 7
   * - VGS
     - 0 to 1.8 V in 10 mV steps
     - 181
   * - VDS
     - 0 to 0.4 V in 10 mV steps, then 0.45 V to 1.8 V in 50 mV steps
     - 69

VDS runs finer up to 0.4 V because at the ends of the swing the cascodes sit
near the edge of saturation, where gds changes fast with Vds, and VSB runs
finer up to 0.4 V because the cascodes' and the input pair's sources sit
there. A table of five lengths has 12,075 rows and 28.7 MB, one of one
length 2,415 rows and 5.7 MB, and the 28 tables take 460 MB. The rows run by L, then VSB, then VDS, with the five
quantities innermost. VSB reaches 1.3 V because the
switches sit at 0.9 V to 1.4 V (finding DR-2 of the design review).

For the pfet every voltage is a magnitude with the source as reference:
VGS is Vs − Vg, VDS is Vs − Vd and VSB is Vb − Vs, so a positive VSB is a
reverse-biased body. The deck keeps the source at 0 V and drives the gate and
drain negative and the body positive. ngspice reports id, gm, gds, cgg and
vdsat of the pfet as positive values in this bias, and the tables keep them as
reported, so all five columns are magnitudes for both devices.

The corners are those of the locked limits, and ``gmid/tables.tcl`` reads the
process, temperature, res and cap of the corner from them.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - temperature
     - res and cap includes
   * - tt, tt_cold, tt_hot
     - tt
     - 27 °C, −40 °C, 125 °C
     - nominal
   * - ss_cold, ss_hot
     - ss
     - −40 °C, 125 °C
     - high
   * - ff_cold, ff_hot
     - ff
     - −40 °C, 125 °C
     - low

Building
--------

``make tables`` builds all 28 tables. Each kind of table has its own pattern
rule, which gives its width and lengths, so
``make build/gmid/ss_hot/nfet_10.csv`` builds one, and ``make -j`` runs the
decks in parallel. A table is rebuilt when ``gmid/tables.tcl``,
``lib/rawfile.tcl`` or the locked limits change. The deck, its log and its
``.spiceinit`` stay in ``build/gmid/CORNER/DEVICE_WIDTH/``.

The build fails, and leaves no table behind, when a model file is missing,
ngspice exits with an error or prints one, or a raw file lacks a saved
vector, holds another number of points or sweeps another grid. ngspice runs
under ``timeout 300``, so a hung deck fails too.

From an empty ``build/gmid`` on commit 097198b, on this machine, ``time make
-j6 tables`` held to six cores by ``taskset`` took 33.6 s and 159 s of CPU in
all, while a CI run went on on the other two cores.

Lookup
------

``source lib/gmid.tcl`` defines the procedures below. Lengths are in µm and
voltages in volts, as plain numbers. L must be one of the table's lengths.
VGS, VDS and VSB may fall between grid points and are interpolated linearly.

.. list-table::
   :header-rows: 1

   * - procedure
     - returns
   * - ``gmid::table CORNER KIND ?FOLDER?``
     - loads ``FOLDER/CORNER/KIND.csv`` (``build/gmid`` by default), where
       KIND is a table of the list above such as ``nfet_10``, and returns
       the table's name for the other procedures
   * - ``gmid::load PATH``
     - loads a table from any path and returns its name
   * - ``gmid::grid TABLE``
     - a dict of the axes ``l``, ``vsb``, ``vgs`` and ``vds``, each a sorted
       list
   * - ``gmid::at TABLE L VGS VDS VSB``
     - a dict of ``id``, ``gm``, ``gds``, ``cgg`` (per µm) and ``vdsat`` at
       that bias
   * - ``gmid::at_gm_id TABLE L GM_ID VDS VSB``
     - a dict of ``vgs``, ``id``, ``gm``, ``gds``, ``cgg`` (per µm),
       ``vdsat`` and ``gain`` (gm/gds) at that gm/ID

A table is read once per run and kept. Reading checks every row's key, name
and count of values and the characters of its values, and keeps each row as
text. The values of a block of L, VSB and VDS are split into numbers the
first time a lookup needs them, which is also where a value that only looks
like a number (``2.2.0``) stops the lookup. Reading all 28 tables in one
``tclsh`` took 11.7 s and 1.8 GB of memory, on the commit that brought this
reading.

``gmid::at`` interpolates linearly in VGS, VDS and VSB between the eight grid
points around the bias.

``gmid::at_gm_id`` solves each of the (up to four) grid columns of VDS and VSB
around the bias for the VGS that gives the asked gm/ID, and blends the four
answers linearly in VDS and VSB. Along VGS, gm and id are both linear between
two grid points, so gm = gm/ID × id is solved there in closed form. At a fixed
gm/ID the current density hardly moves with VSB, while at a fixed VGS the
weak-inversion current is exponential in VSB, which is why the blend is made
at a fixed gm/ID. On a grid column the answer is exact for the interpolated
table: ``gmid::at`` at the returned VGS gives the asked gm/ID back. Between
columns the blended gm is still gm/ID times the blended id. The search runs
from the top of the VGS axis downward, where gm/ID rises, and stops where
gm/ID stops rising, so leakage at the foot of the axis is never taken. The
usable range runs from gm/ID at VGS = 1.8 V up to that peak.

Between VSB grid points in weak inversion, ``gmid::at`` at a fixed VGS is
coarse for the same reason, and a sizing step should ask ``gmid::at_gm_id``.

Each of these stops with a message:

.. list-table::
   :header-rows: 1

   * - case
     - message
   * - no table at the path, as for a finger width that ``make tables`` does
       not sweep
     - ``no gm/ID table PATH; make tables builds it``
   * - a header other than the key columns and a VGS axis, or an empty file
     - ``gm/ID table PATH: header is '...', expected
       'l_um,vsb_v,vds_v,quantity' and the VGS values``
   * - a VGS of the header that is not a number, or that does not rise
     - ``gm/ID table PATH: the header's VGS '0.5x' is not a number``
   * - a row of fewer than five cells, or with another count of values than
       the header's VGS axis
     - ``gm/ID table PATH line N: 2 values, 3 expected``
   * - a key or a value that is not a decimal number (``nan``, ``n/a``,
       ``1e999``)
     - ``gm/ID table PATH line N: 'n/a' is not a number``
   * - a quantity name other than the five above
     - ``gm/ID table PATH line N: 'gm' is not one of id_a_per_um, ...``
   * - a row given twice
     - ``gm/ID table PATH line N repeats L, VSB, VDS = 1.0, 0.4, 0.2 of
       gds_s_per_um``
   * - a row missing
     - ``gm/ID table PATH has 39 rows, and its grid of 2 by 2 by 2 (L, VSB,
       VDS) with 5 quantities needs 40``
   * - a value that only looks like a number, at the first lookup of its block
     - ``gm/ID table PATH holds a value that is not a number in its id row at
       L 1.0 um, VSB 0.0 V, VDS 0.2 V``
   * - an L that the table does not hold
     - ``L 0.75 um is not in gm/ID table PATH, which has L = 0.5, 1.0 um``
   * - VGS, VDS or VSB outside the table, by more than 1 nV
     - ``VDS 1.000001 is outside gm/ID table PATH, which spans 0.2 to 1.0``
   * - gm/ID outside the range of a grid column that the blend uses
     - ``gm/ID 80.00008 is outside the 17.7778 to 80 that gm/ID table PATH
       gives at the grid point L 0.5 um, VDS 1.0 V, VSB 0.0 V``

Against an operating point
--------------------------

``tests/gmid.test`` builds ``ss_cold/nfet_10``, ``ss_hot/nfet_10``,
``ss_hot/pfet_20`` and ``ss_hot/nfet_1.5`` when they are missing or older than
their generator, and holds table points against an operating point of one
device of the drawn width, finger count and length that the test writes and
runs itself. Its deck uses its own copy of the ss includes with high res and
cap, and sets the temperature itself. The nfet's source sits at 0.2 V and the
pfet's at 1.8 V, so the bias convention of the tables is checked as well. The
current is the drain source's current, gm is its slope over 1 mV on either
side of VGS and gds over 1 mV on either side of VDS. Each comparison must
agree within 2%, which a wrong width, corner, temperature, length or body
bias would exceed.

The figures below are those that ``make test`` printed on the tree of commit
fb52304 with ``tests/gmid.test`` added.

.. list-table::
   :header-rows: 1

   * - device, corner, point
     - quantity
     - table
     - operating point
     - difference
   * - nfet 60/0.5 µm in 6 fingers, ss_cold, VGS 0.8 V, VDS 0.6 V, VSB 0.2 V
     - id, gm
     - 173.614 µA, 3.08900 mS
     - 175.154 µA, 3.09650 mS
     - −0.879%, −0.242%
   * - same device and bias, ss_hot
     - id, gm
     - 398.265 µA, 3.79284 mS
     - 400.149 µA, 3.78450 mS
     - −0.471%, +0.220%
   * - pfet 180/1 µm in 9 fingers, ss_hot, \|VGS\| 0.905 V, \|VDS\| 0.155 V,
       \|VSB\| 0.25 V
     - id, gm, gds
     - 14.8131 µA, 209.527 µS, 5.48175 µS
     - 14.5589 µA, 206.750 µS, 5.25000 µS
     - +1.746%, +1.343%, +4.414%
   * - nfet 1.5/2 µm, ss_hot, VGS 0.955 V, VDS 0.255 V, VSB 0
     - id, gds
     - 9.06062 µA, 19.5260 µS
     - 9.06225 µA, 19.4550 µS
     - −0.018%, +0.365%
   * - nfet 60/0.5 µm in 6 fingers, ss_hot, gm/ID 15, VDS 0.625 V, VSB 0.15 V
       (VGS 0.6619 V)
     - id, gm
     - 83.5741 µA, 1.25361 mS
     - 83.9598 µA, 1.25715 mS
     - −0.459%, −0.282%
   * - same device, ss_cold, gm/ID 21 (VGS 0.7528 V)
     - id, gm
     - 85.3222 µA, 1.79177 mS
     - 85.6779 µA, 1.79600 mS
     - −0.415%, −0.236%

The six-finger nfet carries 0.5% to 0.9% less than six times the 10 µm
table at a grid point. The model file writes the threshold shift and the
source and drain resistance in terms of the instance's total width, which
may account for it; no run has separated the two. The pfet point lies near the
cascode's knee and between grid points on every axis. Its gds reads 4.4%
high, over the 2% bar, and the case is a listed miss in
``tests/misses.txt``. In a probe with the test's own deck, table and
operating point agreed within 0.35% on id and gds at two grid points around
it (\|VGS\| 0.9 V, \|VDS\| 0.15 V, \|VSB\| 0.2 V, and 0.91 V, 0.16 V, 0.3 V),
and at \|VGS\| 0.9 V and \|VDS\| 0.15 V the linear step across VSB from
0.2 V to 0.3 V alone gave 2.9% on gds and 1.5% on id. The sizer's gain still lies
within 0.24 dB of simulation at every corner and level (see the OTA's datasheet).
