=============================
Yosys mapping of KELD Liberty
=============================

1. Designs
==========

Every Liberty that KELD writes is mapped by Yosys 0.69 with one of four small
combinational designs in designs/. The designs are tried in the order of the
table below, and the first whose needs the Liberty meets is mapped. A design
needs the library cells that it instantiates by name and a cell for each
gate of section 2 that its generic gates are placed on. Both are found from
the design itself as described in section 4. The table gives what that
search finds with the six cells of the plan.

.. list-table::
   :header-rows: 1
   :widths: 12 36 30 22

   * - Design
     - Function
     - Generic gates after synthesis
     - Needs
   * - adder4
     - 4-bit ripple-carry sum of a, b and cin. Bus y carries the sum when
       sel is high and operand a when it is low, and floats while oe is
       low. Flags cout, zero and overflow (signed) are always driven.
     - ``$fa``, ``$_MUX_``, ``$_TBUF_``, ``$_NOT_``, and ``$_AND_``,
       ``$_OR_`` and ``$_XOR_`` for ABC
     - full_adder, mux2i, tbuf_n, inverter, nor4, and a2bb2o_2 by name
   * - mux_bus
     - Four-input multiplexer of 4-bit words a to d, selected by sel[1:0],
       onto bus y, which floats while oe is low
     - ``$_MUX_``, ``$_TBUF_``
     - mux2i, tbuf_n, inverter
   * - tbuf_chain
     - Eight inverters in series from a, driving y while oe is high
     - ``$_NOT_``, ``$_TBUF_``
     - inverter, tbuf_n
   * - inv_chain
     - Eight inverters in series from a to y
     - ``$_NOT_``
     - inverter

The ports of the designs are listed below. The output enable oe is asserted
high, and each three-state output floats while it is low.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Design
     - Inputs
     - Outputs
   * - adder4
     - a[3:0], b[3:0], cin, sel, oe
     - y[3:0] (three-state), cout, zero, overflow
   * - mux_bus
     - a[3:0], b[3:0], c[3:0], d[3:0], sel[1:0], oe
     - y[3:0] (three-state)
   * - tbuf_chain
     - a, oe
     - y (three-state)
   * - inv_chain
     - a
     - y

With the cells of the plan, the order picks the designs listed below.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Cells of the Liberty
     - Design mapped
   * - clkinv_8, nor4_4, a2bb2o_2, mux2i_1, fa_1, ebufn_2
     - adder4
   * - clkinv_8, mux2i_1, ebufn_2
     - mux_bus
   * - clkinv_8, ebufn_2
     - tbuf_chain
   * - clkinv_8, mux2i_1
     - inv_chain
   * - clkinv_8
     - inv_chain

The CI sample (clkinv_8 and mux2i_1) is mapped with inv_chain until
ebufn_2 joins it, because both designs that use mux2i also drive a
three-state bus. Its mux2i_1 is then read and searched but placed in no
netlist. A Liberty without an inverter builds no design and fails. In
adder4, a2bb2o_2 forms the equal-sign term of the overflow flag (X is true
when a[3] and b[3] are equal) and is read from the Liberty with
``read_liberty -lib``.

The three-state drivers of adder4, mux_bus and tbuf_chain are written as
bufif1 primitives, one per bit. ``tribuf`` turns each into a ``$tribuf``
cell, which synth maps to ``$_TBUF_`` (Y = E ? A : z). The same driver
written as ``assign y = oe ? selected : 4'bz`` draws the Verilog frontend's
warning "Yosys has only limited support for tri-state logic", which the
warning check of section 6 would reject.

The adder is written as one full-adder equation per bit, so that extract_fa
finds four full adders. Written as ``a + b + cin``, the carries leave synth as
lookahead logic, and extract_fa finds no full adder for the top bit.

Each inverter of inv_chain and tbuf_chain is an instance of its own module
(inv_chain_stage, tbuf_chain_stage). Synth is run without -flatten, so the
stages stay separate until the script flattens the design after techmap. In
one module an even chain is logically a wire, and opt_expr folds pairs of
inverters even where the cells carry the keep attribute.

2. Cells found by function
==========================

The cell placed for each gate is found among the Liberty's own cells by its
pin directions and truth table. Neither its name nor the spelling of its
function string is used, so "(!A&!B&!C&!D)" and "!(A+B+C+D)" describe the
same NOR. The gates are the modules of designs/gates.v, listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 26 34 26

   * - Gate
     - Inputs, outputs
     - Function
     - Placed for
   * - inverter
     - A, Y
     - Y = !A
     - ``$_NOT_``, after mux2i in ``$_MUX_``, and on the enable in
       ``$_TBUF_``
   * - nor4
     - A, B, C, D, Y
     - Y = !(A | B | C | D)
     - ``$_NOR_``
   * - mux2i
     - A0, A1, S, Y
     - Y = !(S ? A1 : A0)
     - ``$_MUX_`` and ``$_NMUX_``
   * - full_adder
     - A, B, CIN, COUT, SUM
     - COUT is the majority of the inputs, SUM = A ^ B ^ CIN
     - ``$fa``
   * - tbuf_n
     - A, E_N, Y
     - Y = A while E_N is low, and Y floats while E_N is high
     - ``$_TBUF_``

A cell is compared with a gate only when it has no inout pin and exactly as
many input and output pins as the gate. Pin directions are read by
``read_liberty -lib``. The functions are read by ``read_liberty`` without
-lib, which builds each cell's logic from its function attribute, and
``eval -table`` writes the truth table of each such cell and of each gate.
Every assignment of the cell's pins to the gate's ports is tried, with the
pins taken in the order of their names, and the first under which every
output agrees on every row is kept. The pins of a symmetric gate are thus
assigned in name order (nor4_4 A to D on nor4 A to D).

A three-state output is found by the same comparison. ``read_liberty``
builds a ``$tribuf`` from the output's three_state attribute, enabled while
that expression is false, and eval cannot evaluate ``$tribuf``. Before the
tables are written, ``techmap`` with designs/three_state.v replaces each
``$tribuf`` by a bufif1 primitive, which the Verilog frontend reads as a
multiplexer with a z input. The table then holds z on every row where the
output floats, and a cell matches tbuf_n only when it floats and is driven
on exactly the rows of the gate and carries A on every driven row. The z
rows of tbuf_n come from its own bufif0 primitive. A three-state output can
therefore never match a gate without one, nor a plain output match tbuf_n.

The ebufn_2 of the kit (function "(A)", three_state "(TE_B)") matches tbuf_n
with E_N on TE_B. A cell enabled while its enable pin is high (three_state
"(!TE_B)") is taken for no gate, because no assignment of pins turns the
sense of an enable. An inverting cell (function "(!A)") and one whose
three_state also depends on A are not taken either.

Where several cells implement one gate, the cell whose name sorts first in
byte order is placed, whatever the order of the Liberty. The script's line
for that gate lists every cell that implements it.

Every cell's function and three_state attribute is read, whether or not the
cell is compared. An expression that Yosys cannot read (a syntax error, an
unknown pin, an output without function) stops the script with a message
that names the cell. A cell whose output eval cannot evaluate is placed for
no gate.

3. Techmap rules
================

Each rule is one file in designs/techmap and names no cell. It writes each
cell as a macro of the gate's name in capitals (```MUX2I``) and each pin as
the gate's name and port (```MUX2I_A0`` is the pin found for A0). For every
rule whose gates all have a cell, the script writes a copy into rules/ of the
output folder with each macro replaced by the name found. The macros are
never defined for Yosys. A macro that names no gate or port of
designs/gates.v is an error. The rules are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - File
     - Generic cell
     - Placed on
   * - not.v
     - ``$_NOT_``
     - inverter
   * - nor.v
     - ``$_NOR_``
     - nor4, with C and D tied low
   * - mux.v
     - ``$_MUX_``
     - mux2i followed by inverter
   * - nmux.v
     - ``$_NMUX_``
     - mux2i
   * - fa.v
     - ``$fa`` from ``extract_fa -fa``
     - one full_adder per bit (X on COUT, Y on SUM)
   * - tbuf.v
     - ``$_TBUF_`` from ``tribuf``
     - tbuf_n, with E_N driven by an inverter from E

A written rule is passed to techmap only when the design's needed cells
include every cell that it places.

The enable E of ``$_TBUF_`` is asserted high and E_N of tbuf_n low, so tbuf.v
places an inverter beside each buffer. The buffers of one bus share their
enable, and ``opt_merge -share_all`` after flatten merges their inverters
into one (one clkinv_8 from oe drives the four TE_B pins in adder4 and
mux_bus). A cell enabled by a high input would need no inverter, but no such
cell is taken (section 2).

ABC's Liberty mapper (``abc -liberty``) and dfflibmap are not used. None of
the first five cells is the buffer or two-input gate that ABC's mapper
expects, and ebufn_2 is a three-state buffer. Run with the earlier mux_bus,
without its three-state bus, on a copy holding clkinv_8 and mux2i_1,
``abc -liberty`` stopped with "Library with only 2 cell classes cannot be
used" and "Current library is not available", and on the five-cell file it
stopped with "ABC failed with status B". These runs were not repeated with
ebufn_2. The designs hold no flip-flop, so dfflibmap would have nothing to
map.

4. Needs of a design
====================

The needs of each design tried are found in two Yosys runs, whose scripts,
logs and stat output are kept in probe/ of the output folder:

#. DESIGN_instances runs ``read_verilog``, ``hierarchy -top``,
   ``flatten -noscopeinfo`` and stat without the Liberty. Every cell type
   without a leading $ is a cell instantiated by name, and it is needed. One
   that the Liberty lacks is reported as lacking, not as a Yosys error.
#. DESIGN_gates runs ``read_liberty -lib``, ``read_verilog``,
   ``hierarchy -check``, ``proc``, ``tribuf``, ``synth -noabc``,
   ``extract_fa -fa``, ``opt_clean``, ``flatten -noscopeinfo`` and stat. It
   runs only when every instantiated cell is in the Liberty.

Each generic type that the second run lists is needed as follows:

* A type with a rule of its own needs the cells of that rule
  (``$_TBUF_`` needs tbuf_n and inverter).
* A gate type of ``abc -g`` without a rule of its own (``$_AND_``,
  ``$_OR_``, ``$_XOR_``) is left to ABC. It needs the ``$_NOT_`` rule and
  every written rule of a two-input gate, which with the six cells is the
  ``$_NOR_`` rule.
* Any other type has no rule and is lacking.

A design whose needs are all met is mapped. Otherwise the next design is
tried, and a Liberty that builds none fails with what each design lacks.

5. Mapping flow
===============

Before any design is tried, two Yosys runs read the Liberty:

#. liberty.ys lists the cells and their input and output pins with
   ``read_liberty -lib`` and ``select -list``, and then the ports of the
   gates of designs/gates.v.
#. functions.ys reads the Liberty with ``read_liberty``, maps its
   three-state outputs with designs/three_state.v (section 2) and writes the
   truth tables of the cells compared and of the gates into tables.txt.

The script then writes its mapping commands to map.ys in the output folder
and runs them in this order:

#. ``read_liberty -lib LIBERTY``
#. ``read_verilog DESIGN``
#. ``hierarchy -check -top TOP``
#. ``proc`` and ``tribuf``
#. ``synth -noabc -top TOP``
#. ``extract_fa -fa`` and ``opt_clean``, when the ``$fa`` rule is passed
#. ``abc -script SCRIPT -g GATES``, when a rule of a two-input gate is
   passed
#. ``techmap`` with one ``-map`` per rule passed, from rules/
#. ``flatten -noscopeinfo``, ``hierarchy -top TOP``,
   ``opt_merge -share_all`` and ``opt_clean``
#. ``tee -q -o stat.txt stat``
#. ``write_verilog -noattr TOP.v``
#. ``select -assert-none`` of all cells less each cell of the Liberty

``tribuf`` runs for every design and leaves one without a z driver
unchanged. It must run before synth, whose optimiser otherwise takes the z
input as undefined and removes the driver, so that the output is always
driven (as with mux_bus and tbuf_chain synthesised without it). ``$_TBUF_`` is no gate of
``abc -g``, so ABC leaves the buffers to the tbuf.v rule.

GATES lists the ``abc -g`` types of the rules passed, two-input gates first,
which with the six cells is NOR,MUX,NMUX. ABC runs only with a two-input
gate, because with MUX and NMUX alone ``&nf`` stops on an assertion and
``map`` reports "Could not match both phases of AIG node". Without nor4 the
multiplexers that synth leaves are placed by the ``$_MUX_`` rule alone.

SCRIPT is ABC's default gate script less scorr and dretime::

    strash; &get -n; &fraig -x; &put; dc2; strash; &get -n; &dch -f; &nf; &put

Both commands act on registers only. On a design without registers scorr
warns "The network is combinational", which the warning check would reject.
Plain flatten leaves ``$scopeinfo`` cells, which the cell check would reject,
so -noscopeinfo is given. Plain opt_merge acts on Yosys's own cell types
only, so -share_all is given to merge library cells of equal type and
inputs.

The cells, pins and truth tables are listed by Yosys itself. The script
parses no Liberty or netlist text, only the lists, tables and stat output
that Yosys writes. A line of tables.txt of no known form fails the run.

6. Judgement
============

The script exits with status 0 only when every check below passes. It then
prints one line for each gate whose cell is needed, and a last line with the
cell counts::

    map: gate GATE on CELL (PORT=PIN ...)
    map: gate GATE on CELL (PORT=PIN ...), first by name of CELL, CELL
    map: LIBERTY  design DESIGN  cells CELL COUNT, CELL COUNT, ...

The second form is printed where several cells implement the gate. Cell
names in these lines are given without the prefix ``sky130_fd_sc_hd__``.
Every other outcome exits with status 1 and one message on standard error,
as listed below.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Check
     - Message contains
   * - yosys and timeout are on PATH
     - yosys is not on PATH
   * - LIBERTY exists
     - Liberty file is missing
   * - LIBERTY is a regular, readable file
     - Liberty is not a readable file
   * - designs/gates.v exists
     - reference gates are missing
   * - designs/three_state.v exists
     - three-state map is missing
   * - designs/techmap holds a rule
     - no techmap rule
   * - Yosys reads the Liberty without error
     - Yosys failed reading, with the first ERROR lines
   * - The Liberty holds a cell
     - Liberty holds no cell
   * - Yosys reads every cell's function and three_state attribute
     - function of cell CELL cannot be read
   * - Every line of tables.txt is parsed and every table is complete
     - truth tables not read
   * - Each rule holds one module, and each macro names a gate or port
     - rule holds not exactly one module, names no gate
   * - The cells build a design
     - build no design, with what each design lacks
   * - Yosys maps without error
     - Yosys failed mapping, with the first ERROR lines
   * - No line of any log contains "Warning"
     - Yosys warned, with every such line and its number
   * - Each Yosys run ends within MAP_TIME_LIMIT seconds (300 by default)
     - Yosys timed out
   * - The netlist holds only cells of the Liberty (``select -assert-none``)
     - holds cells outside the Liberty, with each type and count from stat
   * - stat wrote statistics of the top module
     - no statistics
   * - Every needed cell is placed at least once
     - is needed but not placed

Constants, such as the tied inputs of nor4, are written as constant
connections and pass the cell check. A ``$_TBUF_`` left without a rule fails
it like any other generic cell. The output folder holds these files:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Contents
   * - liberty.ys, liberty.log
     - Yosys commands and log of the run that lists cells, pins and gates
   * - liberty_cells.txt, liberty_inputs.txt, liberty_outputs.txt
     - Cells of the Liberty and their input and output pins
   * - gate_inputs.txt, gate_outputs.txt
     - Ports of the gates of designs/gates.v
   * - functions.ys, functions.log
     - Yosys commands and log of the run that reads the functions
   * - tables.txt
     - Truth tables of the cells compared and of the gates
   * - gates.txt
     - Each cell that implements a gate, with its pins (GATE CELL PORT=PIN)
   * - rules/
     - Techmap rules written for the Liberty
   * - probe/
     - Scripts, logs and stat output of the runs of section 4
   * - map.ys, yosys.log
     - Yosys commands and log of the mapping
   * - stat.txt
     - Output of stat on the mapped design
   * - TOP.v
     - Mapped netlist (adder4.v, mux_bus.v, tbuf_chain.v or inv_chain.v)

7. Use
======

The script is run as ``scripts/map_design.sh LIBERTY OUTDIR [DESIGN]``. It
sources scripts/map_helpers.sh (Yosys runs and text helpers) and matches
truth tables with scripts/match_gates.awk, which must lie beside it. A
third argument, a Verilog file whose top module is named as the file, takes
the place of the picked design (the tests use it). Its needed cells are then
every cell of the Liberty, no search of section 4 is made, and every written
rule is passed. ``make map LIB=path/to/file.lib`` runs the script into
build/map/FOLDER/NAME, where FOLDER is the name of the Liberty's folder and
NAME the file name less .lib, so the sample's
build/liberty/sample/keld__tt_025C_1v80.lib maps into
build/map/sample/keld__tt_025C_1v80 and the library's own file into
build/map/liberty/keld__tt_025C_1v80.

8. Proof of equality
====================

Every netlist that a test case maps is proven equal to its design by
tests/map_test.sh. The script itself proves nothing, so ``make map`` writes
netlists that no proof has covered. Design and netlist are read with the
cell functions and three_state attributes of the same Liberty
(``read_liberty`` without -lib), so each ebufn_2 of the netlist is a
``$tribuf`` enabled while TE_B is low. ``proc`` and ``tribuf`` turn each
bufif1 of the design into a ``$tribuf`` in the same way.

The proof is run twice. Each run first replaces every ``$tribuf`` of both
sides by plain logic, as listed below, checks with ``select -assert-none``
that none is left, and then runs ``miter -equiv -flatten -make_assert`` and
``sat -verify -prove-asserts``.

.. list-table::
   :header-rows: 1
   :widths: 15 30 55

   * - Part
     - ``$tribuf`` replaced by
     - Proven for every input
   * - enable
     - EN (proof_enable.v)
     - Each three-state output is driven exactly when the design's is
   * - value
     - A & EN (proof_value.v)
     - Each three-state output carries the design's value while driven

Outputs without a three-state driver (cout, zero and overflow of adder4, y of
inv_chain) are compared in both parts. Both parts passing means that every
output agrees with the design in its three values (0, 1 and z) on every
input. Two test cases spoil the adder4 netlist of case six_cells and must
fail. With every TE_B tied to oe the enable part fails, and with bus bits 0
and 1 exchanged the enable part passes and the value part fails.

The proof does not cover these points:

* The Liberty's functions themselves, which the proof takes as given.
* A net driven by more than one buffer, or a floating net read by logic.
  Neither occurs in the designs, where each buffer drives one output
  alone, and the replacements above would not model them.
* What a floating output carries (a held level, leakage), its drive, and
  any timing.

9. Results
==========

The mappings below were made with the script as it now stands. The test
Liberty files hold pins, directions, functions and three_state attributes
only, which is all that the mapping reads. The kit cut is a copy of the
kit's tt_025C_1v80 Liberty reduced to its buf, inv, clkinv, mux2i, ebufn,
einvn and einvp cells (35 cells). It was made for the run and is not in the
repository. No log of any run held a warning, and every netlist passed both
parts of the proof of section 8, run with the commands of the tests.

.. list-table::
   :header-rows: 1
   :widths: 34 14 52

   * - Liberty
     - Design
     - Cells
   * - six_cells.lib of the tests
     - adder4
     - a2bb2o_2 1, clkinv_8 10, ebufn_2 4, fa_1 4, mux2i_1 4, nor4_4 7 (30
       in all)
   * - mux_ebufn.lib of the tests
     - mux_bus
     - clkinv_8 13, ebufn_2 4, mux2i_1 12 (29 in all)
   * - inverter_ebufn.lib of the tests
     - tbuf_chain
     - clkinv_8 9, ebufn_2 1
   * - The three files of liberty/sample
     - inv_chain
     - clkinv_8 8
   * - The two files of liberty/clkinv_8
     - inv_chain
     - clkinv_8 8
   * - Kit cut
     - mux_bus
     - clkinv_1 13, ebufn_1 4, mux2i_1 12

In adder4, four of the ten inverters follow the output multiplexers, because
ABC chose ``$_MUX_`` over ``$_NMUX_`` there, and one drives the four TE_B
pins from oe. In mux_bus every mux2i_1 is followed by clkinv_8, because ABC
does not run without nor4_4, and the thirteenth drives the TE_B pins. On the
kit cut, tbuf_n was matched by ebufn_1, ebufn_2, ebufn_4 and ebufn_8, and by
none of the einvn and einvp cells. The whole kit Liberty was not mapped,
because its clock gate dlclkp_1 has an output without function, which stops
the script (section 2).

A five-cell Liberty that KELD wrote earlier mapped adder4 and mux_bus before
they gained their three-state buses. It is not in the repository and was not
mapped with the present designs.

10. Tests
=========

tests/map_test.sh is registered with CTest as map_test, so make test runs it.
It writes only to a mktemp folder, which it removes when every case passes.
Its Liberty files in tests/cases/map hold cells with pins, directions,
functions and three_state attributes only, and each says in its first
comment how it was made. The ebufn_2 that they add takes its pins,
directions, function and three_state from the kit's tt_025C_1v80 Liberty. A
case that maps also passes the proof of section 8. The cases and their
expected outcomes are listed below, where "six cells" stands for the five
cells of five_cells.lib and ebufn_2.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Case
     - Input
     - Expected
   * - six_cells
     - The six cells
     - adder4 with fa_1 4, and tbuf_n on ebufn_2 with E_N=TE_B
   * - six_reversed
     - The six cells in reverse order
     - adder4 with fa_1 4, clkinv_8 10 and ebufn_2 4
   * - six_spelled
     - The six cells with every function and three_state written another
       way
     - adder4 with clkinv_8 10 and ebufn_2 4
   * - no_fa_ebufn, nor_mux_ebufn, no_a2bb2o_ebufn
     - The six cells less fa_1, clkinv_8 with nor4_4, mux2i_1 and ebufn_2,
       and the six cells less a2bb2o_2
     - mux_bus with mux2i_1 12
   * - mux_ebufn
     - clkinv_8, mux2i_1 and ebufn_2
     - mux_bus with clkinv_8 13 and ebufn_2 4
   * - no_mux_ebufn
     - The six cells less mux2i_1
     - tbuf_chain with ebufn_2 1
   * - inverter_ebufn
     - clkinv_8 and ebufn_2
     - tbuf_chain with clkinv_8 9 and ebufn_2 1
   * - five_cells, five_reversed, five_spelled, no_fa, no_a2bb2o, nor_mux,
       mux_cells, no_mux
     - The Liberty files of the same names, none with ebufn_2
     - inv_chain with clkinv_8 8
   * - inverter
     - clkinv_8 alone
     - inv_chain with clkinv_8 8
   * - inverted_mux
     - inverted_mux.v on clkinv_8, nor4_4 and mux2i_1
     - clkinv_8 1, so the ``$_NMUX_`` rule placed the multiplexer
   * - renamed_inverter
     - clkinv_8 renamed myinv_2
     - inv_chain with myinv_2 8
   * - false_and_true_inverter
     - clkinv_8 with function (A), and myinv_2 with (!A)
     - inv_chain with myinv_2 8
   * - renamed_ebufn
     - clkinv_8 and ebufn_2 renamed mybuf_2
     - tbuf_chain with mybuf_2 1, tbuf_n on mybuf_2
   * - two_inverters, two_inverters_reversed
     - clkinv_8 and a copy named bufinv_8, listed in both orders
     - inv_chain with bufinv_8 8, first by name of bufinv_8, clkinv_8
   * - swapped_mux_ebufn
     - clkinv_8, ebufn_2 and mymux2i_1, whose function passes A1 when S is
       low
     - mux_bus with mymux2i_1 12 and A0=A1 A1=A0
   * - swapped_mux
     - The same without ebufn_2
     - inv_chain with clkinv_8 8
   * - nor_three_inputs_ebufn, wrong_carry_ebufn
     - The six cells, with D left out of the function of nor4_4, or with the
       carry of fa_1 changed to (A&B)
     - mux_bus with mux2i_1 12
   * - mux_not_inverting_ebufn
     - clkinv_8, ebufn_2 and mux2i_1 whose function is not inverted
     - tbuf_chain with ebufn_2 1
   * - nor_three_inputs, wrong_carry, mux_not_inverting
     - The same three without ebufn_2
     - inv_chain with clkinv_8 8
   * - active_high_ebufn
     - clkinv_8 and ebufn_2 with three_state (!TE_B)
     - inv_chain with clkinv_8 8
   * - inverting_ebufn
     - clkinv_8 and ebufn_2 with function (!A)
     - inv_chain with clkinv_8 8
   * - enable_with_data
     - clkinv_8 and ebufn_2 with three_state (TE_B&A)
     - inv_chain with clkinv_8 8
   * - active_high_placed
     - designs/tbuf_chain.v on the Liberty of active_high_ebufn
     - cells outside the Liberty: ``$_TBUF_`` (1)
   * - false_inverter
     - clkinv_8 with function (A)
     - inv_chain lacks inverter
   * - inverter_two_inputs
     - clkinv_8 with an unused input B
     - inv_chain lacks inverter
   * - three_state_inverter
     - clkinv_8 with Y made three-state by A
     - inv_chain lacks inverter
   * - garbled_function
     - myinv_2 whose function lacks its closing parenthesis
     - function of cell sky130_fd_sc_hd__myinv_2 cannot be read
   * - no_function
     - clkinv_8 without a function on Y
     - function of cell sky130_fd_sc_hd__clkinv_8 cannot be read
   * - garbled_three_state
     - ebufn_2 whose three_state lacks its closing parenthesis
     - function of cell sky130_fd_sc_hd__ebufn_2 cannot be read
   * - missing_liberty
     - A path that does not exist
     - Liberty file is missing
   * - folder_as_liberty
     - A folder
     - Liberty is not a readable file
   * - unreadable_liberty
     - A file of mode 000, run as nobody when the test runs as root
     - Liberty is not a readable file
   * - garbled_liberty
     - clkinv_8 with the group of pin Y never closed
     - Syntax error in liberty file
   * - no_design
     - The five cells of five_cells.lib less clkinv_8
     - build no design
   * - unmapped_gate
     - and_gate.v on clkinv_8 alone
     - cells outside the Liberty: ``$_AND_`` (1)
   * - yosys_warning
     - undriven.v, which reads an undriven wire, on clkinv_8 alone
     - is used but has no driver
   * - yosys_error
     - foreign_cell.v, an instance of nand2_1, on clkinv_8 alone
     - Yosys failed mapping
   * - cell_not_placed
     - pass_through.v on clkinv_8 alone
     - clkinv_8 is needed but not placed
   * - empty_liberty
     - A library group without any cell
     - Liberty holds no cell
   * - missing_design
     - A design path that does not exist
     - design is not a readable file
   * - output_under_file
     - An output folder below a file
     - cannot make the output folder
   * - no_arguments
     - No argument
     - usage
   * - yosys_missing
     - PATH without any folder that holds yosys
     - yosys is not on PATH
   * - yosys_time_out
     - A yosys that sleeps, with MAP_TIME_LIMIT=1
     - Yosys timed out
   * - statistics_missing
     - A yosys that runs Yosys and then deletes stat.txt
     - no statistics
   * - tables_garbled
     - A yosys that adds the line "1 0 1" to tables.txt
     - truth tables not read
   * - gates_missing
     - A copy of the script and designs without designs/gates.v
     - reference gates are missing
   * - three_state_missing
     - A copy of the script and designs without designs/three_state.v
     - three-state map is missing
   * - unknown_macro
     - A copy whose not.v names the port ```INVERTER_IN``
     - names no gate
   * - enable_not_inverted
     - The adder4 netlist of six_cells with every TE_B tied to oe
     - The enable part of the proof fails with a counterexample
   * - bus_bits_exchanged
     - The same netlist with the drivers of y[0] and y[1] exchanged
     - The enable part passes and the value part fails
   * - stale_netlist
     - inverter.lib mapped, then garbled.lib into the same folder
     - No netlist left in the folder

All 65 cases passed with ``TMPDIR=/tmp tests/map_test.sh``. CTest was not
run for this count.
