// ---------------------------------------------------------------------------
// class_derate.cpp  Scalar derate of each arc class
// ---------------------------------------------------------------------------
#include "derate/class_derate.h"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "base/files.h"
#include "base/text.h"

namespace keld {

namespace {

const char* const column_line =
    "cell\tcorner\tfresh_corner\ttiming_type\tedge\treference_slew_ns\treference_load_pf\tfigure\tvalue\tarc\t"
    "state\tfresh_ns\taged_ns\tspread_entries\tspread_low\tspread_high";

std::string class_name(const std::string& cell, TimingType type, const std::string& edge) {
    return cell + " " + liberty_name(type) + " " + edge;
}

}  // namespace

// ---------------------------------------------------------------------------
// Reference point
// ---------------------------------------------------------------------------

ReferencePoint reference_point(const std::vector<double>& slews_ns, const std::vector<double>& loads_pf,
                               const std::string& what) {
    if (slews_ns.empty() || loads_pf.empty())
        throw InputError(what + ": the kit index is empty, so it has no middle entry for the reference point");
    return {slews_ns[(slews_ns.size() - 1) / 2], loads_pf[(loads_pf.size() - 1) / 2]};
}

// ---------------------------------------------------------------------------
// Classes
// ---------------------------------------------------------------------------

std::vector<ClassDerate> class_derates(const std::string& cell, const std::vector<ReferenceDelay>& delays) {
    if (delays.empty()) throw InputError(cell + ": no reference delay to derate");
    std::vector<ClassDerate> classes;
    std::vector<bool> below_floor;
    for (const auto& delay : delays) {
        if (!std::isfinite(delay.fresh_ns) || !std::isfinite(delay.aged_ns))
            throw InputError(cell + " " + delay.arc + " " + delay.edge + ": a reference delay is not finite");
        auto found = std::find_if(classes.begin(), classes.end(), [&](const ClassDerate& item) {
            return item.timing_type == delay.timing_type && item.edge == delay.edge;
        });
        if (found == classes.end()) {
            ClassDerate item;
            item.cell        = cell;
            item.timing_type = delay.timing_type;
            item.edge        = delay.edge;
            item.ratio       = -INFINITY;
            item.shift_ps    = -INFINITY;
            classes.push_back(item);
            below_floor.push_back(false);
            found = classes.end() - 1;
        }
        const std::size_t index = static_cast<std::size_t>(found - classes.begin());
        if (delay.fresh_ns < derate_ratio_floor_ns) below_floor[index] = true;

        // the largest ratio and the largest shift, each with its arc and state
        // the shift of greatest magnitude, with its sign
        const double shift_ps = (delay.aged_ns - delay.fresh_ns) * 1000;
        if (std::isinf(found->shift_ps) || std::fabs(shift_ps) > std::fabs(found->shift_ps)) found->shift_ps = shift_ps;
        const double ratio = delay.fresh_ns > 0 ? delay.aged_ns / delay.fresh_ns : -INFINITY;
        if (ratio > found->ratio || found->arc.empty()) {
            found->ratio    = ratio;
            found->arc      = delay.arc;
            found->state    = delay.state;
            found->fresh_ns = delay.fresh_ns;
            found->aged_ns  = delay.aged_ns;
        }
    }
    for (std::size_t i = 0; i < classes.size(); ++i) {
        ClassDerate& item = classes[i];
        // A disable delay is the pull resistor's decay through the load, which
        // ageing barely moves, so the class gives its shift whatever its size
        item.has_ratio = !below_floor[i] && item.timing_type != TimingType::three_state_disable;
        if (!item.has_ratio) {
            // the figure is the largest shift; name the arc that gives it
            for (const auto& delay : delays)
                if (delay.timing_type == item.timing_type && delay.edge == item.edge &&
                    (delay.aged_ns - delay.fresh_ns) * 1000 == item.shift_ps) {
                    item.arc      = delay.arc;
                    item.state    = delay.state;
                    item.fresh_ns = delay.fresh_ns;
                    item.aged_ns  = delay.aged_ns;
                    break;
                }
            item.ratio = 0.0;
        } else if (!(item.fresh_ns > 0)) {
            throw InputError(class_name(cell, item.timing_type, item.edge) + ": fresh delay " +
                             formatted("%.10g", item.fresh_ns) + " ns is not positive");
        }
    }
    return classes;
}

void set_spread(ClassDerate& derate, const std::vector<double>& fresh_ns, const std::vector<double>& aged_ns) {
    if (fresh_ns.size() != aged_ns.size())
        throw InputError(class_name(derate.cell, derate.timing_type, derate.edge) +
                         ": fresh and aged tables differ in size");
    derate.spread_entries = 0;
    derate.spread_low     = 0.0;
    derate.spread_high    = 0.0;
    for (std::size_t i = 0; i < fresh_ns.size(); ++i) {
        if (!std::isfinite(fresh_ns[i]) || !std::isfinite(aged_ns[i]))
            throw InputError(class_name(derate.cell, derate.timing_type, derate.edge) + ": a table value is not finite");
        if (fresh_ns[i] < derate_ratio_floor_ns) continue;
        const double ratio = aged_ns[i] / fresh_ns[i];
        if (derate.spread_entries == 0 || ratio < derate.spread_low) derate.spread_low = ratio;
        if (derate.spread_entries == 0 || ratio > derate.spread_high) derate.spread_high = ratio;
        ++derate.spread_entries;
    }
}

// ---------------------------------------------------------------------------
// Files
// ---------------------------------------------------------------------------

std::string class_derate_text(const std::vector<ClassDerate>& derates, const std::string& generator) {
    if (derates.empty()) throw InputError("class derates: no class to write");
    std::ostringstream out;
    out << "# KELD scalar derates of the arc classes at " << derates.front().corner << " against "
        << derates.front().fresh_corner << ", written by " << generator << "\n";
    out << "# figure ratio: aged over fresh delay at the reference point, the largest over the class's arcs and\n";
    out << "# side states; figure shift_ps: the class's fresh delay is under "
        << formatted("%.10g", derate_ratio_floor_ns * 1000) << " ps, so its largest absolute shift is given\n";
    out << "# spread: least and greatest ratio of the written tables over entries whose fresh delay is at least "
        << formatted("%.10g", derate_ratio_floor_ns * 1000) << " ps\n";
    out << column_line << "\n";
    for (const auto& item : derates) {
        if (item.corner != derates.front().corner)
            throw InputError("class derates: " + item.corner + " and " + derates.front().corner + " in one file");
        out << item.cell << "\t" << item.corner << "\t" << item.fresh_corner << "\t" << liberty_name(item.timing_type)
            << "\t" << item.edge << "\t" << formatted("%.10g", item.reference_slew_ns) << "\t"
            << formatted("%.10g", item.reference_load_pf) << "\t" << (item.has_ratio ? "ratio" : "shift_ps") << "\t"
            << formatted("%.10g", item.has_ratio ? item.ratio : item.shift_ps) << "\t" << item.arc << "\t"
            << (item.state.empty() ? "-" : item.state) << "\t" << formatted("%.10g", item.fresh_ns) << "\t"
            << formatted("%.10g", item.aged_ns) << "\t" << item.spread_entries << "\t" << formatted("%.10g", item.spread_low)
            << "\t" << formatted("%.10g", item.spread_high) << "\n";
    }
    return out.str();
}

std::vector<ClassDerate> read_class_derates(const std::string& path) {
    return parse_class_derates(read_file_bytes(path), path);
}

std::vector<ClassDerate> parse_class_derates(const std::string& text, const std::string& source) {
    std::vector<ClassDerate> derates;
    bool columns = false;
    const std::vector<std::string> lines = split_lines(text);
    for (std::size_t i = 0; i < lines.size(); ++i) {
        const std::string where = source + ":" + std::to_string(i + 1) + ": ";
        const std::string& line = lines[i];
        if (line.empty() || starts_with(line, "#")) continue;
        if (line == column_line) {
            columns = true;
            continue;
        }
        if (!columns) throw InputError(where + "a row before the column line");
        const std::vector<std::string> fields = split_on(line, '\t');
        if (fields.size() != 16) throw InputError(where + "expected 16 fields, found " + std::to_string(fields.size()));
        ClassDerate item;
        try {
            item.cell         = fields[0];
            item.corner       = fields[1];
            item.fresh_corner = fields[2];
            item.timing_type  = timing_type_named(fields[3], where);
            if (item.timing_type == TimingType::other) throw InputError("timing type " + fields[3] + " is not derated");
            item.edge = fields[4];
            if (item.edge != "rise" && item.edge != "fall") throw InputError("edge '" + item.edge + "' is not rise or fall");
            item.reference_slew_ns = plain_number(fields[5]);
            item.reference_load_pf = plain_number(fields[6]);
            if (fields[7] != "ratio" && fields[7] != "shift_ps")
                throw InputError("figure '" + fields[7] + "' is not ratio or shift_ps");
            item.has_ratio = fields[7] == "ratio";
            (item.has_ratio ? item.ratio : item.shift_ps) = plain_number(fields[8]);
            item.arc            = fields[9];
            item.state          = fields[10];
            item.fresh_ns       = plain_number(fields[11]);
            item.aged_ns        = plain_number(fields[12]);
            item.spread_entries = static_cast<int>(plain_number(fields[13]));
            item.spread_low     = plain_number(fields[14]);
            item.spread_high    = plain_number(fields[15]);
        } catch (const InputError& error) {
            throw InputError(where + error.what());
        }
        if (item.has_ratio && !(item.ratio > 0)) throw InputError(where + "ratio is not positive");
        derates.push_back(item);
    }
    if (!columns) throw InputError(source + ": no column line");
    if (derates.empty()) throw InputError(source + ": no class rows");
    return derates;
}

}  // namespace keld
