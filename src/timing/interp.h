// ---------------------------------------------------------------------------
// interp.h  NLDM table lookup as OpenSTA does it
// ---------------------------------------------------------------------------
#pragma once

#include "base/errors.h"
#include "kit/cell.h"

namespace keld {

// Throws InputError naming the table when an index is unsorted, non-finite or
// empty beside a non-empty one, when the values do not match the indexes, or
// when a value is not finite. A scalar table has both indexes empty and
// exactly one value.
void check_table(const Table& table);

// Table value at an input slew (ns) and output load (pF). Bilinear inside the
// grid, linear extrapolation from the two outermost index points outside it,
// one-dimensional along an index of length 1. Throws as check_table does, and
// for a non-finite slew or load.
double interpolate(const Table& table, double slew, double load);

}  // namespace keld
