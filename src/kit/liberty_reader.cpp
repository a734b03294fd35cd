// ---------------------------------------------------------------------------
// liberty_reader.cpp  Liberty header, cells, pins and timing tables
// ---------------------------------------------------------------------------
#include "kit/liberty_reader.h"

#include <charconv>
#include <cmath>
#include <map>
#include <set>
#include <string_view>
#include <utility>

#include "base/errors.h"
#include "base/files.h"
#include "base/names.h"
#include "base/text.h"
#include "kit/liberty_parser.h"

namespace keld {

namespace {

// ---------------------------------------------------------------------------
// Values
// ---------------------------------------------------------------------------

// The figure as a number, nan and inf included so that callers can name them
bool parse_any_number(const std::string& figure, double& value) {
    const std::string trimmed = trim(figure);
    std::string_view  text    = trimmed;
    if (!text.empty() && text.front() == '+') text.remove_prefix(1);
    if (text.empty()) return false;
    const auto result = std::from_chars(text.data(), text.data() + text.size(), value);
    return result.ec == std::errc() && result.ptr == text.data() + text.size();
}

bool parse_number(const std::string& figure, double& value) {
    return parse_any_number(figure, value) && std::isfinite(value);
}

// Trimmed comma-separated entries of one quoted list
std::vector<std::string> entries(const std::string& list) {
    std::vector<std::string> pieces;
    std::size_t              start = 0;
    while (true) {
        const auto comma  = list.find(',', start);
        const auto length = comma == std::string::npos ? std::string::npos : comma - start;
        pieces.push_back(trim(list.substr(start, length)));
        if (comma == std::string::npos) return pieces;
        start = comma + 1;
    }
}

class Reader {
public:
    explicit Reader(const std::string& path) : path_(path) {}

    const std::string& simple(const Attribute& attribute) const {
        if (attribute.complex)
            throw InputError(where(path_, attribute.line) + "attribute " + attribute.name +
                             " must be written as '" + attribute.name + " : value ;'");
        return attribute.values[0];
    }

    double number(const Attribute& attribute, const std::string& context) const {
        double value = 0.0;
        if (!parse_number(simple(attribute), value))
            throw InputError(where(path_, attribute.line) + "malformed number '" + attribute.values[0] +
                             "' in " + attribute.name + " of " + context);
        return value;
    }

    std::vector<double> numbers(const std::string& list, int line, const std::string& name,
                                const std::string& context) const {
        std::vector<double> values;
        for (const auto& piece : entries(list)) {
            double value = 0.0;
            if (!parse_number(piece, value))
                throw InputError(where(path_, line) + "malformed number '" + piece +
                                 "' in " + name + " of " + context);
            values.push_back(value);
        }
        return values;
    }

    // ---------------------------------------------------------------------------
    // Header
    // ---------------------------------------------------------------------------

    LibHeader header(const Group& library) const {
        static const std::pair<const char*, std::string LibHeader::*> text_fields[] = {
            {"delay_model",             &LibHeader::delay_model},
            {"time_unit",               &LibHeader::time_unit},
            {"voltage_unit",            &LibHeader::voltage_unit},
            {"current_unit",            &LibHeader::current_unit},
            {"leakage_power_unit",      &LibHeader::leakage_power_unit},
            {"pulling_resistance_unit", &LibHeader::pulling_resistance_unit},
        };
        static const std::pair<const char*, double LibHeader::*> number_fields[] = {
            {"input_threshold_pct_rise",      &LibHeader::input_threshold_pct_rise},
            {"input_threshold_pct_fall",      &LibHeader::input_threshold_pct_fall},
            {"output_threshold_pct_rise",     &LibHeader::output_threshold_pct_rise},
            {"output_threshold_pct_fall",     &LibHeader::output_threshold_pct_fall},
            {"slew_lower_threshold_pct_rise", &LibHeader::slew_lower_threshold_pct_rise},
            {"slew_upper_threshold_pct_rise", &LibHeader::slew_upper_threshold_pct_rise},
            {"slew_lower_threshold_pct_fall", &LibHeader::slew_lower_threshold_pct_fall},
            {"slew_upper_threshold_pct_fall", &LibHeader::slew_upper_threshold_pct_fall},
            {"slew_derate_from_library",      &LibHeader::slew_derate_from_library},
            {"nom_process",                   &LibHeader::nom_process},
            {"nom_temperature",               &LibHeader::nom_temperature},
            {"nom_voltage",                   &LibHeader::nom_voltage},
            {"default_max_transition",        &LibHeader::default_max_transition},
        };

        // Units, thresholds, voltage map
        LibHeader header;
        header.source_file  = path_;
        header.library_name = library.args.empty() ? std::string() : library.args[0];
        const std::string context = "library " + header.library_name;

        for (const auto& attribute : library.attributes) {
            for (const auto& [name, field] : text_fields)
                if (attribute.name == name) header.*field = simple(attribute);
            for (const auto& [name, field] : number_fields)
                if (attribute.name == name) header.*field = number(attribute, context);
            if (attribute.name == "default_max_transition" && !(header.default_max_transition > 0))
                throw InputError(where(path_, attribute.line) + "default_max_transition of " + context + " is " +
                                 simple(attribute) + ", not positive");

            if (attribute.name == "capacitive_load_unit") {
                const auto unit = number_and_name(attribute, context);
                header.capacitive_load_value = unit.second;
                header.capacitive_load_unit  = unit.first;
            } else if (attribute.name == "voltage_map") {
                header.voltage_map.push_back(number_and_name(attribute, context));
            }
        }
        return header;
    }

    // ---------------------------------------------------------------------------
    // Cells
    // ---------------------------------------------------------------------------

    LibCell cell(const Group& group) const {
        LibCell cell;
        cell.name        = group.args[0];
        cell.source_file = path_;
        cell.first_line  = group.line;
        const std::string context = "cell " + cell.name;

        for (const auto& attribute : group.attributes) {
            if (attribute.name == "area") cell.area = number(attribute, context);
            if (attribute.name == "cell_footprint") cell.cell_footprint = simple(attribute);
        }
        for (const auto& child : group.groups) {
            if (child.args.empty())
                throw InputError(where(path_, child.line) + "group " + child.name + " of " + context +
                                 " has no name");
            for (const auto& name : child.args) {
                if (child.name == "pg_pin") cell.pg_pins.push_back(pg_pin(child, name));
                if (child.name == "pin") cell.pins.push_back(pin(child, name, context));
            }
        }
        return cell;
    }

private:
    std::pair<std::string, double> number_and_name(const Attribute& attribute,
                                                   const std::string& context) const {
        if (!attribute.complex || attribute.values.size() != 2)
            throw InputError(where(path_, attribute.line) + "attribute " + attribute.name +
                             " must hold two values in " + context);
        const bool number_first = attribute.name == "capacitive_load_unit";
        const std::string& figure = attribute.values[number_first ? 0 : 1];
        double value = 0.0;
        if (!parse_number(figure, value))
            throw InputError(where(path_, attribute.line) + "malformed number '" + figure + "' in " +
                             attribute.name + " of " + context);
        return {attribute.values[number_first ? 1 : 0], value};
    }

    PgPin pg_pin(const Group& group, const std::string& name) const {
        static const std::pair<const char*, std::string PgPin::*> fields[] = {
            {"pg_type",             &PgPin::pg_type},
            {"voltage_name",        &PgPin::voltage_name},
            {"related_bias_pin",    &PgPin::related_bias_pin},
            {"physical_connection", &PgPin::physical_connection},
        };
        PgPin pin;
        pin.name = name;
        for (const auto& attribute : group.attributes)
            for (const auto& [key, field] : fields)
                if (attribute.name == key) pin.*field = simple(attribute);
        return pin;
    }

    Pin pin(const Group& group, const std::string& name, const std::string& cell_context) const {
        static const std::pair<const char*, std::string Pin::*> text_fields[] = {
            {"direction",          &Pin::direction},
            {"function",           &Pin::function},
            {"three_state",        &Pin::three_state},
            {"related_power_pin",  &Pin::related_power_pin},
            {"related_ground_pin", &Pin::related_ground_pin},
        };
        static const std::pair<const char*, double Pin::*> number_fields[] = {
            {"capacitance",      &Pin::capacitance},
            {"rise_capacitance", &Pin::rise_capacitance},
            {"fall_capacitance", &Pin::fall_capacitance},
            {"max_transition",   &Pin::max_transition},
            {"max_capacitance",  &Pin::max_capacitance},
        };

        Pin pin;
        pin.name = name;
        const std::string context = cell_context + " pin " + name;
        for (const auto& attribute : group.attributes) {
            for (const auto& [key, field] : text_fields)
                if (attribute.name == key) pin.*field = simple(attribute);
            for (const auto& [key, field] : number_fields)
                if (attribute.name == key) pin.*field = number(attribute, context);
            if (attribute.name == "max_capacitance" && !(pin.max_capacitance > 0))
                throw InputError(where(path_, attribute.line) + "max_capacitance of " + context + " is " +
                                 simple(attribute) + ", not positive");
        }
        if (pin.direction.empty())
            throw InputError(where(path_, group.line) + context + " has no direction");

        for (const auto& child : group.groups)
            if (child.name == "timing") pin.timing.push_back(timing(child, context));
        return pin;
    }

    TimingGroup timing(const Group& group, const std::string& pin_context) const {
        TimingGroup timing;
        const Attribute* sense = nullptr;
        const Attribute* type  = nullptr;
        for (const auto& attribute : group.attributes) {
            if (attribute.name == "related_pin") timing.related_pin = simple(attribute);
            if (attribute.name == "timing_sense") sense = &attribute;
            if (attribute.name == "timing_type") type = &attribute;
        }
        if (timing.related_pin.empty())
            throw InputError(where(path_, group.line) + "timing group of " + pin_context +
                             " has no related_pin");
        const std::string context = pin_context + " related_pin " + timing.related_pin;

        // Kinds, read once; Liberty's default timing_type is combinational
        if (sense) timing.timing_sense = timing_sense_named(simple(*sense), where(path_, sense->line) + context);
        if (type) {
            timing.timing_type = timing_type_named(simple(*type), where(path_, type->line) + context);
            if (timing.timing_type == TimingType::other) timing.other_type = simple(*type);
        }
        for (const auto& child : group.groups) {
            if (!is_table_name(child.name)) continue;
            if (timing.tables.count(child.name) > 0)
                throw InputError(where(path_, child.line) + "table " + child.name +
                                 " appears twice in " + context);
            timing.tables[child.name] = table(child, context);
        }
        return timing;
    }

    Table table(const Group& group, const std::string& timing_context) const {
        Table table;
        table.name = group.name;
        const std::string context = table.name + " of " + timing_context;
        if (group.args.empty())
            throw InputError(where(path_, group.line) + "table " + context + " names no template");
        table.template_name = group.args[0];

        // Indexes
        const Attribute* rows = nullptr;
        std::string      last_1;  // last entry of index_1 and index_2, as written
        std::string      last_2;
        for (const auto& attribute : group.attributes) {
            if (attribute.name != "index_1" && attribute.name != "index_2" && attribute.name != "values")
                continue;
            if (!attribute.complex || attribute.values.empty())
                throw InputError(where(path_, attribute.line) + attribute.name + " of " + context +
                                 " must be written as " + attribute.name + " (\"...\")");
            if (attribute.name == "values") {
                rows = &attribute;
                continue;
            }
            const bool first = attribute.name == "index_1";
            read_index(attribute, context, first ? table.index_1 : table.index_2,
                       first ? last_1 : last_2);
        }

        // Values
        if (rows == nullptr)
            throw InputError(where(path_, group.line) + "table " + context + " has no values");
        for (std::size_t i = 0; i < rows->values.size(); ++i)
            table.values.push_back(numbers(rows->values[i], rows->lines[i], "values", context));

        check_shape(table, group.line, context);
        return table;
    }

    // Appends the entries of index_1 or index_2 to index. Slews and loads are
    // simulated as written, so each must be finite, positive and above the one
    // before; last holds the entry before, as written.
    void read_index(const Attribute& attribute, const std::string& context,
                    std::vector<double>& index, std::string& last) const {
        for (std::size_t i = 0; i < attribute.values.size(); ++i) {
            const int line = attribute.lines[i];
            for (const auto& figure : entries(attribute.values[i])) {
                double value = 0.0;
                if (!parse_any_number(figure, value))
                    throw InputError(where(path_, line) + "malformed number '" + figure + "' in " +
                                     attribute.name + " of " + context);
                const std::string entry = where(path_, line) + attribute.name + " value " +
                                          std::to_string(index.size() + 1) + " of " + context +
                                          " is " + figure;
                if (!std::isfinite(value)) throw InputError(entry + ", not finite");
                if (value <= 0.0) throw InputError(entry + ", not positive");
                if (!index.empty() && value <= index.back())
                    throw InputError(entry + ", not strictly increasing after value " +
                                     std::to_string(index.size()) + ", " + last);
                index.push_back(value);
                last = figure;
            }
        }
    }

    void check_shape(const Table& table, int line, const std::string& context) const {
        const std::size_t rows    = table.values.size();
        const std::size_t columns = table.values[0].size();
        for (const auto& row : table.values)
            if (row.size() != columns)
                throw InputError(where(path_, line) + "rows of values in " + context +
                                 " differ in length");

        if (table.index_1.empty() && table.index_2.empty()) {
            if (table.template_name != "scalar")
                throw InputError(where(path_, line) + "table " + context + " has no index_1 or index_2; "
                                 "indexes are not taken from template " + table.template_name);
            if (rows != 1 || columns != 1)
                throw InputError(where(path_, line) + "scalar table " + context + " holds " +
                                 std::to_string(rows * columns) + " values instead of 1");
            return;
        }
        if (table.index_1.empty() || table.index_2.empty())
            throw InputError(where(path_, line) + "table " + context +
                             " has one index; only two-index and scalar tables are read");
        if (rows != table.index_1.size() || columns != table.index_2.size())
            throw InputError(where(path_, line) + "values of " + context + " hold " +
                             std::to_string(rows) + " rows of " + std::to_string(columns) +
                             ", but index_1 has " +
                             std::to_string(table.index_1.size()) + " and index_2 has " +
                             std::to_string(table.index_2.size()) + " entries");
    }

    const std::string& path_;
};

}  // namespace

// ---------------------------------------------------------------------------
// Library
// ---------------------------------------------------------------------------

KitLibrary read_liberty(const std::string& path, const std::vector<std::string>& cell_names) {
    const std::string           text = read_file_bytes(path);
    const std::set<std::string> wanted(cell_names.begin(), cell_names.end());
    const Group                 library = parse_liberty(text, path, wanted);
    const Reader                reader(path);

    KitLibrary kit;
    kit.header = reader.header(library);

    // Requested cells
    std::map<std::string, int> found_at;
    for (const auto& group : library.groups) {
        if (group.name != "cell" || group.args.empty()) continue;
        const auto [previous, fresh] = found_at.emplace(group.args[0], group.line);
        if (!fresh)
            throw InputError(where(path, group.line) + "cell " + group.args[0] +
                             " is defined a second time (first at line " +
                             std::to_string(previous->second) + ")");
        kit.cells[group.args[0]] = reader.cell(group);
    }

    // Cells missing from the file
    for (const auto& name : cell_names)
        if (kit.cells.count(name) == 0) throw InputError("cell " + name + " is not in " + path);
    return kit;
}

}  // namespace keld
