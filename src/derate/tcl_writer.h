// ---------------------------------------------------------------------------
// tcl_writer.h  OpenSTA derate commands of an aged corner
// ---------------------------------------------------------------------------
#pragma once

#include <set>
#include <string>
#include <vector>

#include "base/errors.h"
#include "derate/class_derate.h"
#include "kit/cell.h"

namespace keld {

// Input edges whose arcs of this type and sense give the output edge, as
// OpenSTA's set_timing_derate -cell_delay keys its factors. A three-state
// arc starts on one input edge whichever edge the output takes.
std::set<std::string> input_edges(TimingType type, TimingSense sense, const std::string& output_edge);

// Tcl text that OpenSTA sources after the fresh Liberty `library_name` of
// the aged corner's fresh twin: a header, then one set_timing_derate -late
// -cell_delay command per library cell and edge that a ratio class reaches.
//
// OpenSTA 3.1 selects a cell_delay factor by the input edge of an arc, so
// -rise scales the arcs that a rising input starts. A class reaches the
// input edges that give its output edge through the cell's arcs of its
// timing type, read from `cells` (the fresh Liberty's cells), and each cell
// and input edge takes the largest ratio of the classes that reach it. Of
// equal ratios the class first in timing type and then output edge order
// (rise before fall) is named, so the text does not depend on the order of
// `classes`.
//
// Throws InputError for an empty list; a class of another corner or fresh
// twin, or with a repeated cell, timing type and edge; a ratio that is not
// finite or not positive, or a shift that is not finite; a class whose cell
// or arc is not in `cells`; a cell of `cells` without any class, or without
// a class for each edge of each of its timing types; an arc without a sense
// or of a timing type that KELD does not characterise; a library name other
// than that of the fresh twin; and a name that Tcl would not read as one word.
std::string derate_tcl_text(const std::vector<ClassDerate>& classes, const std::vector<LibCell>& cells,
                            const std::string& corner, const std::string& library_name,
                            const std::string& generator);

}  // namespace keld
