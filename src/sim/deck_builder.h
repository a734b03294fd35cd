// ---------------------------------------------------------------------------
// deck_builder.h  Fills SPICE deck templates
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "base/errors.h"

namespace keld {

// Replaces every {{KEY}} of the template. A key of the template with no
// value, or a value whose key is not in the template, throws InputError
// naming the template and the key.
std::string fill_template(const std::string& template_text, const std::map<std::string, std::string>& values,
                          const std::string& template_name);

// Numbers as SPICE reads them, ten significant digits
std::string spice_number(double value);

// Space-separated list of spice_number values
std::string spice_list(const std::vector<double>& values);

}  // namespace keld
