// ---------------------------------------------------------------------------
// names.h  Kit, cell, rail and table names
// ---------------------------------------------------------------------------
#pragma once

#include <string>

namespace keld {

// ---------------------------------------------------------------------------
// Kit and cells
// ---------------------------------------------------------------------------

// The one kit KELD reads, as library.toml and the sign-off name it
inline constexpr const char* kit_label  = "sky130hd";
inline constexpr const char* cell_prefix = "sky130_fd_sc_hd__";

// Library name of a written corner, and its file name before ".lib"
inline constexpr const char* library_prefix = "keld__";

// clkinv_8 gives sky130_fd_sc_hd__clkinv_8; a full name is kept
inline std::string full_cell_name(const std::string& cell) {
    return cell.rfind(cell_prefix, 0) == 0 ? cell : cell_prefix + cell;
}

// sky130_fd_sc_hd__clkinv_8 gives clkinv_8
inline std::string short_name(const std::string& cell) {
    const auto split = cell.rfind("__");
    return split == std::string::npos ? cell : cell.substr(split + 2);
}

// ---------------------------------------------------------------------------
// Supply rails
// ---------------------------------------------------------------------------

inline constexpr const char* power_rail  = "VPWR";
inline constexpr const char* ground_rail = "VGND";
inline constexpr const char* power_well  = "VPB";
inline constexpr const char* ground_well = "VNB";

inline bool is_power_net(const std::string& net) { return net == power_rail || net == power_well; }
inline bool is_ground_net(const std::string& net) { return net == ground_rail || net == ground_well; }
inline bool is_supply_net(const std::string& net) { return is_power_net(net) || is_ground_net(net); }

// Wells tie to their rails in every deck; a signal port keeps its name
inline std::string deck_net(const std::string& port) {
    if (is_power_net(port)) return power_rail;
    if (is_ground_net(port)) return ground_rail;
    return port;
}

// ---------------------------------------------------------------------------
// NLDM tables
// ---------------------------------------------------------------------------

// Every table KELD writes, in the order it plans them
inline constexpr const char* table_names[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

inline bool is_table_name(const std::string& name) {
    for (const char* table : table_names)
        if (name == table) return true;
    return false;
}
inline bool is_delay_table(const std::string& name) { return name == "cell_rise" || name == "cell_fall"; }
inline bool is_rise_table(const std::string& name) { return name == "cell_rise" || name == "rise_transition"; }

}  // namespace keld
