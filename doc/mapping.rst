=============================
Yosys mapping of KELD Liberty
=============================

1. Designs
==========

Every Liberty that KELD writes is mapped by Yosys 0.69 with one of three small
combinational designs in designs/. The designs are tried in the order of the
table below, and the first whose needed cells all stand in the Liberty is
mapped. A Liberty without clkinv_8 therefore builds no design and fails.

.. list-table::
   :header-rows: 1
   :widths: 12 44 26 18

   * - Design
     - Function
     - Needed cells
     - Instantiated
   * - adder4
     - 4-bit ripple-carry sum of a, b and cin. Output y is the sum when sel
       is high and operand a when it is low. Flags cout, zero and overflow
       (signed).
     - clkinv_8, nor4_4, a2bb2o_2, mux2i_1, fa_1
     - a2bb2o_2
   * - mux_bus
     - Four-input multiplexer of 4-bit words a to d, selected by sel[1:0]
     - clkinv_8, mux2i_1
     - none
   * - inv_chain
     - Eight inverters in series from a to y
     - clkinv_8
     - none

Every cell that is not instantiated is placed by the techmap rules of
section 2. In adder4, a2bb2o_2 forms the equal-sign term of the overflow flag
(X is true when a[3] and b[3] are equal) and is read from the Liberty with
``read_liberty -lib``.

The adder is written as one full-adder equation per bit, so that extract_fa
finds four full adders. Written as ``a + b + cin``, the carries leave synth as
lookahead logic, and extract_fa finds no full adder for the top bit.

Each inverter of inv_chain is an instance of its own module, inv_chain_stage.
Synth is run without -flatten, so the stages stay separate until the script
flattens the design after techmap. In one module an even chain is logically a
wire, and opt_expr folds pairs of inverters even where the cells carry the
keep attribute.

The three-state outputs of mux_bus (onto a shared bus) and of adder4 (its
output bus) need ebufn_2 and are left out until that cell is built.

2. Techmap rules
================

Each rule is one file in designs/techmap. A rule is passed to techmap only
when the design's needed cells include every cell that it places. The rules
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - File
     - Generic cell
     - Placed on
   * - not.v
     - ``$_NOT_``
     - clkinv_8
   * - nor.v
     - ``$_NOR_``
     - nor4_4, with C and D tied low
   * - mux.v
     - ``$_MUX_``
     - mux2i_1 followed by clkinv_8
   * - nmux.v
     - ``$_NMUX_``
     - mux2i_1
   * - fa.v
     - ``$fa`` from ``extract_fa -fa``
     - one fa_1 per bit (X on COUT, Y on SUM)

ABC's Liberty mapper (``abc -liberty``) and dfflibmap are not used. None of
the five cells is the buffer or two-input gate that ABC's mapper expects. Run
with mux_bus on a copy holding clkinv_8 and mux2i_1, ``abc -liberty`` stopped
with "Library with only 2 cell classes cannot be used" and "Current library
is not available", and on the five-cell file it stopped with "ABC failed with
status B". The designs hold no flip-flop, so dfflibmap would have nothing to
map.

3. Mapping flow
===============

The script writes its Yosys commands to map.ys in the output folder and runs
them in this order:

#. ``read_liberty -lib LIBERTY``
#. ``read_verilog DESIGN``
#. ``hierarchy -check -top TOP``
#. ``synth -noabc -top TOP``
#. ``extract_fa -fa`` and ``opt_clean``, when fa_1 is needed
#. ``abc -script SCRIPT -g NOR``, with MUX and NMUX added when mux2i_1 is
   needed, only when nor4_4 is needed
#. ``techmap`` with one ``-map`` per rule
#. ``flatten -noscopeinfo``, ``hierarchy -top TOP`` and ``opt_clean``
#. ``tee -q -o stat.txt stat``
#. ``write_verilog -noattr TOP.v``
#. ``select -assert-none`` of all cells less each cell of the Liberty

ABC gate mapping runs only when nor4_4 is needed, because ABC's mapper needs a
two-input gate. With MUX and NMUX alone, ``&nf`` stops on an assertion and
``map`` reports "Could not match both phases of AIG node". Without nor4_4 the
multiplexers that synth leaves are placed by the ``$_MUX_`` rule alone.

SCRIPT is ABC's default gate script less scorr and dretime::

    strash; &get -n; &fraig -x; &put; dc2; strash; &get -n; &dch -f; &nf; &put

Both commands act on registers only. On a design without registers scorr
warns "The network is combinational", which the warning check would reject.
Plain flatten leaves ``$scopeinfo`` cells, which the cell check would reject,
so -noscopeinfo is given.

The cells of the Liberty are listed by Yosys itself, from
``read_liberty -lib`` and ``select -list =A:blackbox``, in a first run with
its own log. The script parses neither Liberty nor netlist text. Cell counts
are read from the output of stat.

4. Judgement
============

The script exits with status 0, and prints one line, only when every check
below passes::

    map: LIBERTY  design DESIGN  cells CELL COUNT, CELL COUNT, ...

Cell names in that line are given without the prefix
``sky130_fd_sc_hd__``. Every other outcome exits with status 1 and one
message on standard error, as listed below.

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
   * - Yosys reads the Liberty without error
     - Yosys failed reading, with the first ERROR lines
   * - The Liberty holds a cell
     - Liberty holds no cell
   * - The cells build a design
     - build no design, with each design's needed cells
   * - Yosys maps without error
     - Yosys failed mapping, with the first ERROR lines
   * - No line of either log contains "Warning"
     - Yosys warned, with every such line and its number
   * - Each Yosys run ends within MAP_TIME_LIMIT seconds (300 by default)
     - Yosys timed out
   * - The netlist holds only cells of the Liberty (``select -assert-none``)
     - holds cells outside the Liberty, with each type and count from stat
   * - stat wrote statistics of the top module
     - no statistics
   * - Every needed cell is placed at least once
     - is needed but not placed

Constants, such as the tied inputs of nor4_4, are written as constant
connections and pass the cell check. The output folder holds these files:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - File
     - Contents
   * - liberty.ys, liberty.log
     - Yosys commands and log of the run that lists the Liberty's cells
   * - liberty_cells.txt
     - Output of ``select -list``
   * - map.ys, yosys.log
     - Yosys commands and log of the mapping
   * - stat.txt
     - Output of stat on the mapped design
   * - TOP.v
     - Mapped netlist (adder4.v, mux_bus.v or inv_chain.v)

5. Use
======

The script is run as ``scripts/map_design.sh LIBERTY OUTDIR [DESIGN]``. A
third argument, a Verilog file whose top module is named as the file, takes
the place of the picked design, and its needed cells are then every cell of
the Liberty (the tests use it). ``make map LIB=path/to/file.lib`` runs the
script into build/map/FOLDER/NAME, where FOLDER is the name of the
Liberty's folder and NAME the file name less .lib, so the sample's
build/liberty/sample/keld__tt_025C_1v80.lib maps into
build/map/sample/keld__tt_025C_1v80 and the library's own file into
build/map/liberty/keld__tt_025C_1v80.

6. Results
==========

The table below gives the mappings of a five-cell Liberty that KELD wrote at
tt_025C_1v80, on the kit's grid without refinement, and of two copies of it
cut down to clkinv_8 and mux2i_1 and to clkinv_8 alone. Neither log of any
run held a warning.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Liberty
     - Design
     - Cells
   * - Five cells
     - adder4
     - a2bb2o_2 1, clkinv_8 9, fa_1 4, mux2i_1 4, nor4_4 7 (25 in all)
   * - clkinv_8 and mux2i_1
     - mux_bus
     - clkinv_8 12, mux2i_1 12 (24 in all)
   * - clkinv_8
     - inv_chain
     - clkinv_8 8

In adder4, four of the nine inverters follow the output multiplexers, because
ABC chose ``$_MUX_`` over ``$_NMUX_`` there. In mux_bus every mux2i_1 is
followed by clkinv_8, because ABC does not run without nor4_4.

Each netlist was also proven equal to its design with Yosys, outside the
script. Design and netlist were read with the cell functions of the same
Liberty (``read_liberty`` without -lib), and ``miter -equiv -flatten
-make_assert`` and ``sat -verify -prove-asserts`` found no difference for
any of the three. The same proof on the adder4 netlist with one multiplexer
input moved from a[2] to a[1] failed.

7. Tests
========

tests/map_test.sh is registered with CTest as map_test, so make test runs it.
It writes only to a mktemp folder, which it removes when every case passes.
Its Liberty files in tests/cases/map hold cells with pins, directions and
functions only. The cases and their expected outcomes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Case
     - Input
     - Expected
   * - five_cells, five_reversed
     - The five cells, listed in both orders
     - adder4 with fa_1 4
   * - no_fa
     - The five cells less fa_1
     - mux_bus with mux2i_1 12
   * - mux_cells
     - mux2i_1 and clkinv_8
     - mux_bus with mux2i_1 12
   * - no_mux
     - The five cells less mux2i_1
     - inv_chain with clkinv_8 8
   * - inverter
     - clkinv_8 alone
     - inv_chain with clkinv_8 8
   * - nor_mux
     - clkinv_8, nor4_4 and mux2i_1
     - mux_bus with mux2i_1 12, through ABC
   * - inverted_mux
     - inverted_mux.v on clkinv_8, nor4_4 and mux2i_1
     - clkinv_8 1, so the ``$_NMUX_`` rule placed the multiplexer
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
     - The five cells less clkinv_8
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

All 24 cases passed with ``ctest -R map_test`` in build/cmake.
