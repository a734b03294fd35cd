// ---------------------------------------------------------------------------
// deck_builder.cpp  Fills SPICE deck templates
// ---------------------------------------------------------------------------
#include "sim/deck_builder.h"

#include <cmath>
#include <cstdio>
#include <set>

#include "base/errors.h"

namespace keld {

std::string fill_template(const std::string& template_text, const std::map<std::string, std::string>& values,
                          const std::string& template_name) {
    std::string out;
    std::set<std::string> used;
    std::size_t position = 0;
    while (true) {
        std::size_t open = template_text.find("{{", position);
        if (open == std::string::npos) {
            out.append(template_text, position, std::string::npos);
            break;
        }
        std::size_t close = template_text.find("}}", open + 2);
        if (close == std::string::npos)
            throw InputError(template_name + ": unterminated placeholder " + template_text.substr(open, 24));
        std::string key = template_text.substr(open + 2, close - open - 2);
        auto found = values.find(key);
        if (found == values.end()) throw InputError(template_name + ": no value for {{" + key + "}}");
        out.append(template_text, position, open - position);
        out += found->second;
        used.insert(key);
        position = close + 2;
    }
    for (const auto& [key, value] : values) {
        (void)value;
        if (!used.count(key)) throw InputError(template_name + ": value " + key + " has no placeholder");
    }
    return out;
}

std::string spice_number(double value) {
    if (!std::isfinite(value)) throw InputError("non-finite number in a deck");
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.10g", value);
    return buffer;
}

std::string spice_list(const std::vector<double>& values) {
    std::string out;
    for (std::size_t i = 0; i < values.size(); ++i) {
        if (i) out += ' ';
        out += spice_number(values[i]);
    }
    return out;
}

}  // namespace keld
