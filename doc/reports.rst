====================
KELD library reports
====================

1. Design
=========

``keld report library`` reads one sign-off run of the whole library and
writes two Markdown reports from it. It reads the sign-off configuration
(``--config``, default signoff/keld_library.toml), the sign-off's
report.json in its out folder (``--signoff``, default
build/signoff/keld_library) and that folder's models/reference.tt_025C_1v80.csv.
It writes library.md and kit_comparison.md into ``--out`` (default
build/reports). scripts/plot.py draws the histograms that kit_comparison.md
links to. The committed copies under reports/ are made by
``make library-reports``.

The reports summarise the sign-off's own items and figures. They judge
nothing: every pass and fail is the sign-off's.

Both reports begin with the run that made them. The entries of that section
are listed below.

.. list-table::
   :header-rows: 1

   * - Entry
     - Source
   * - Sign-off configuration and run name
     - ``--config``, whose name must equal report.json's name
   * - Sign-off version and verdict
     - report.json (version, verdict)
   * - Checks not run
     - report.json (not_run)
   * - Commit
     - output of ``git describe --always --dirty`` in the current folder
   * - Date
     - UTC time of the run
   * - Command
     - the ``keld report library`` line with every option
   * - Files read
     - each file that the command read, with the SHA-256 that it computed
   * - Sign-off inputs
     - every entry of report.json's inputs, with the hash recorded there

2. Library report
=================

library.md holds one row per configured cell and corner in each of two
tables. A cell or corner with no item of the arcs check has a row that says
"no items".

Each delay and slew item of the arcs check (named
CELL/CORNER/KIND/ARC[/EDGE][/between]) carries the table's value, table_ps,
and ngspice's least and greatest value over the side states, ngspice_ps. The
figures of an item are defined below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - Error (ps)
     - table_ps − greatest ngspice_ps, the value of the slowest side state
   * - Error (%)
     - error / greatest ngspice_ps × 100
   * - Bound (ps)
     - the larger of 5% of \|greatest ngspice_ps\| and 2 ps (the 2 ps floor
       applies below 40 ps)
   * - Group
     - delay or slew, between grid points when the name ends in /between,
       else on grid points

The worst item of a group is the one of largest \|error\| / bound. Of equal
items the first in report.json is taken. An item whose ngspice_ps is empty
(ngspice gave no value) is taken as the worst and is shown as
"no ngspice value". The sign-off bounds an entry from below by a lower
ngspice value as well as from above by the greatest, so an item that it
passes can show a negative error beyond the bound.

The worst-error table gives the worst item of each of the four groups as its
error in ps, its error in % and its arc. The item table counts the items of
each group, the capacitance items, the items of any other kind (by kind) and
the items of each sign-off status. Items that name no cell and corner (such
as "configuration") are listed by name, status and text after the tables.

3. Kit comparison report
========================

kit_comparison.md compares KELD's tables with the kit's at tt_025C_1v80,
from the sign-off's reference CSV (columns cell, arc, timing_type, table,
index, own_ps, kit_ps). Its figures are defined below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - Error of an entry (%)
     - \|own_ps − kit_ps\| / \|kit_ps\| × 100. The magnitude of kit_ps is
       taken because the kit's tables hold negative delays.
   * - Entries
     - rows of table cell_rise, cell_fall, rise_transition or
       fall_transition. Constraint rows are counted and left out.
   * - Median error
     - median of the entries' errors, per cell and for the library. An even
       count takes the mean of the two middle values.
   * - Sign-off figure
     - figures.kit_median_error_tt_025C_1v80_plain_pct of report.json
   * - Rounding range
     - the medians of each entry's least and greatest error with own_ps and
       kit_ps anywhere within half a unit of their last printed digit

The library median is printed beside the sign-off's figure, with their
difference. The CSV holds rounded values, and the sign-off took its figure
from unrounded ones, so the two differ in the last digits. The report states
whether the sign-off's figure lies inside the rounding range, which it must
when both take the same entries by the same definition.

The histograms are linked as kit_comparison/CELL.png and
kit_comparison/library.png, relative to the report. Each shows the signed
error (own_ps − kit_ps) / \|kit_ps\| × 100 of the same entries in 60 bins
from −100% to +100%. Entries where the kit's value is near zero (a negative
or tiny delay at a slow input) reach errors of over 1000%, so they are
counted in the title and not drawn. They are drawn by::

    scripts/plot.py build/signoff/keld_library/models/reference.tt_025C_1v80.csv build/reports/kit_comparison

scripts/plot.py runs under /usr/bin/python3, for which the Debian package
python3-matplotlib is installed, and uses the Agg backend. ``keld report
library`` does not check that the pictures exist.

4. Failures
===========

The command writes nothing when an input fails. It then exits with status 1
and a message that names the file and the fault. The inputs that fail are
listed below.

.. list-table::
   :header-rows: 1

   * - Input
     - Fault
   * - Configuration
     - missing, garbled TOML, no name, no library.cells, a [[corner]]
       without a name, no corner tt_025C_1v80
   * - report.json
     - missing, garbled JSON, no name, version, verdict, inputs, figures or
       checks.arcs, a run name other than the configuration's, an item of a
       cell or corner that the configuration does not list, a delay or slew
       item without table_ps or ngspice_ps, an ngspice_ps that is neither
       empty nor [least, greatest], no figure
       kit_median_error_tt_025C_1v80_plain_pct, or an extracted figure of that
       corner beside it
   * - Reference CSV
     - missing (the message names the corners whose CSVs exist), another
       header, a line that is not seven plain fields, an unknown table, a
       number that does not parse, a kit_ps of zero, no delay or slew entry,
       a cell that the configuration does not list
   * - Commit
     - ``git describe --always --dirty`` fails
