// ---------------------------------------------------------------------------
// liberty_reader.cpp  Liberty header, cells, pins and timing tables
// ---------------------------------------------------------------------------
#include "kit/liberty_reader.h"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <string_view>
#include <utility>

namespace keld {

namespace {

std::string where(const std::string& path, int line) {
    return path + ":" + std::to_string(line) + ": ";
}

std::string join(const std::vector<std::string>& items, const char* separator) {
    std::string out;
    for (std::size_t i = 0; i < items.size(); ++i) {
        if (i > 0) out += separator;
        out += items[i];
    }
    return out;
}

bool is_space(char c) {
    return c == ' ' || c == '\t' || c == '\r' || c == '\n' || c == '\f' || c == '\v';
}

bool is_punctuation(char c) {
    return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',';
}

bool is_name_char(char c) {
    return (c >= 'a' && c <= 'z') || (c >= 'A' && c <= 'Z') || (c >= '0' && c <= '9') || c == '_';
}

// ---------------------------------------------------------------------------
// Tokens
// ---------------------------------------------------------------------------

enum class TokenKind { word, string, punctuation, end };

struct Token {
    TokenKind   kind   = TokenKind::end;
    std::string text;
    int         line   = 0;
    std::size_t offset = 0;

    bool is(char c) const { return kind == TokenKind::punctuation && text[0] == c; }
    std::string shown() const {
        if (kind == TokenKind::end) return "end of file";
        if (kind == TokenKind::string) return "\"" + text + "\"";
        return "'" + text + "'";
    }
};

[[noreturn]] void throw_unbalanced(const std::string& text, const std::string& path, int line,
                                   const std::string& message, int detected_line);

// ---------------------------------------------------------------------------
// Lexer
// ---------------------------------------------------------------------------

class Lexer {
public:
    Lexer(const std::string& text, const std::string& path) : text_(text), path_(path) {}

    const Token& peek() {
        if (!buffered_) {
            token_    = scan();
            buffered_ = true;
        }
        return token_;
    }

    Token next() {
        peek();
        buffered_ = false;
        return std::move(token_);
    }

    // Skips a group body just after its '{' without building tokens. A line that
    // opens with a sentinel group name cannot lie inside this group and means the
    // group was never closed.
    void skip_body(int open_line, const std::string& label, const std::set<std::string>& sentinels) {
        int  depth      = 1;
        bool line_start = false;
        const std::size_t size = text_.size();
        while (pos_ < size) {
            const char c = text_[pos_];
            if (c == '\n') {
                ++line_;
                ++pos_;
                line_start = true;
            } else if (c == ' ' || c == '\t' || c == '\r') {
                ++pos_;
            } else if (c == '"') {
                scan_string(false);
                line_start = false;
            } else if (c == '/' && pos_ + 1 < size && text_[pos_ + 1] == '*') {
                skip_comment();
            } else if (c == '\\' && at_continuation(pos_)) {
                skip_continuation();
                line_start = false;
            } else if (c == '{') {
                ++depth;
                ++pos_;
                line_start = false;
            } else if (c == '}') {
                ++pos_;
                if (--depth == 0) return;
                line_start = false;
            } else if (line_start && is_name_char(c)) {
                const std::size_t start = pos_;
                while (pos_ < size && is_name_char(text_[pos_])) ++pos_;
                std::size_t after = pos_;
                while (after < size && (text_[after] == ' ' || text_[after] == '\t')) ++after;
                if (after < size && text_[after] == '(' &&
                    sentinels.count(text_.substr(start, pos_ - start)) > 0)
                    throw_unbalanced(text_, path_, open_line, "group " + label + " is not closed",
                                     line_);
                line_start = false;
            } else {
                ++pos_;
                line_start = false;
            }
        }
        throw_unbalanced(text_, path_, open_line, "group " + label + " is not closed", line_);
    }

private:
    bool at_continuation(std::size_t at) const {
        std::size_t p = at + 1;
        while (p < text_.size() && (text_[p] == ' ' || text_[p] == '\t' || text_[p] == '\r')) ++p;
        return p >= text_.size() || text_[p] == '\n';
    }

    void skip_continuation() {
        const auto newline = text_.find('\n', pos_);
        if (newline == std::string::npos) {
            pos_ = text_.size();
            return;
        }
        pos_ = newline + 1;
        ++line_;
    }

    void skip_comment() {
        const int  start_line = line_;
        const auto close      = text_.find("*/", pos_ + 2);
        if (close == std::string::npos)
            throw InputError(where(path_, start_line) + "comment is not closed");
        for (std::size_t p = pos_; p < close; ++p)
            if (text_[p] == '\n') ++line_;
        pos_ = close + 2;
    }

    [[noreturn]] void throw_unterminated(std::size_t start, int start_line) const {
        const auto end = text_.find('\n', start);
        const auto shown = text_.substr(start, std::min<std::size_t>(40, end - start));
        throw InputError(where(path_, start_line) + "string is not terminated: " + shown);
    }

    // A string continued onto a line that opens with a quote is reported as
    // unterminated at its own line, because it is a row of values that lost its
    // closing quote.
    std::string scan_string(bool keep) {
        const int         start_line = line_;
        const std::size_t start      = pos_;
        std::string       value;
        ++pos_;
        while (true) {
            if (pos_ >= text_.size() || text_[pos_] == '\n') throw_unterminated(start, start_line);
            const char c = text_[pos_];
            if (c == '"') {
                ++pos_;
                return value;
            }
            if (c == '\\' && at_continuation(pos_)) {
                skip_continuation();
                const auto next = text_.find_first_not_of(" \t", pos_);
                if (next != std::string::npos && text_[next] == '"')
                    throw_unterminated(start, start_line);
                continue;
            }
            if (c == '\\' && pos_ + 1 < text_.size()) {
                if (keep) value.append(text_, pos_, 2);
                pos_ += 2;
                continue;
            }
            if (keep) value.push_back(c);
            ++pos_;
        }
    }

    Token scan() {
        const std::size_t size = text_.size();

        // Blanks, continuations, comments
        while (pos_ < size) {
            const char c = text_[pos_];
            if (c == '\n') {
                ++line_;
                ++pos_;
            } else if (is_space(c)) {
                ++pos_;
            } else if (c == '\\' && at_continuation(pos_)) {
                skip_continuation();
            } else if (c == '/' && pos_ + 1 < size && text_[pos_ + 1] == '*') {
                skip_comment();
            } else {
                break;
            }
        }

        Token token;
        token.line   = line_;
        token.offset = pos_;
        if (pos_ >= size) return token;

        // String, punctuation or word
        const char c = text_[pos_];
        if (c == '"') {
            token.kind = TokenKind::string;
            token.text = scan_string(true);
        } else if (is_punctuation(c)) {
            token.kind = TokenKind::punctuation;
            token.text = std::string(1, c);
            ++pos_;
        } else {
            token.kind = TokenKind::word;
            const std::size_t start = pos_;
            while (pos_ < size) {
                const char d = text_[pos_];
                if (is_space(d) || is_punctuation(d) || d == '"') break;
                if (d == '/' && pos_ + 1 < size && text_[pos_ + 1] == '*') break;
                if (d == '\\' && at_continuation(pos_)) break;
                ++pos_;
            }
            token.text = text_.substr(start, pos_ - start);
        }
        return token;
    }

    const std::string& text_;
    const std::string& path_;
    std::size_t        pos_      = 0;
    int                line_     = 1;
    Token              token_;
    bool               buffered_ = false;
};

// ---------------------------------------------------------------------------
// Unbalanced braces
// ---------------------------------------------------------------------------

struct Finding {
    int         line = 0;
    std::string message;
};

int indent_of_line(const std::string& text, std::size_t offset, bool& starts_line) {
    const auto        newline = offset == 0 ? std::string::npos : text.rfind('\n', offset - 1);
    const std::size_t begin   = newline == std::string::npos ? 0 : newline + 1;
    int               indent  = 0;
    std::size_t       p       = begin;
    for (; p < offset && (text[p] == ' ' || text[p] == '\t'); ++p)
        indent = text[p] == '\t' ? (indent / 8 + 1) * 8 : indent + 1;
    starts_line = p == offset;
    return indent;
}

// Names the line of a missing or stray '}' once the parser has found one. A group
// and its closing brace share one indent in a tidy file, and the first brace that
// breaks this rule marks the fault.
Finding locate_by_indent(const std::string& text, const std::string& path, int detected_line) {
    struct Open {
        std::string label;
        int         line;
        int         indent;
    };
    std::vector<Open> open;
    Lexer             lexer(text, path);
    std::string       last_word;
    std::string       label;
    bool              in_args = false;
    bool              first_arg = false;

    try {
        while (true) {
            const Token token = lexer.next();
            if (token.kind == TokenKind::end) break;
            if (token.line > detected_line) return {};

            // Group labels and brace indents
            if (token.is('(')) {
                label     = last_word + " (";
                in_args   = true;
                first_arg = true;
            } else if (token.is(')')) {
                label  += ")";
                in_args = false;
            } else if (in_args && first_arg && token.kind != TokenKind::punctuation) {
                label    += token.text;
                first_arg = false;
            } else if (token.kind == TokenKind::word) {
                last_word = token.text;
            } else if (token.is('{')) {
                bool starts_line = false;
                open.push_back({label, token.line, indent_of_line(text, token.offset, starts_line)});
            } else if (token.is('}')) {
                if (open.empty()) return {token.line, "'}' closes no open group"};
                bool      starts_line = false;
                const int indent      = indent_of_line(text, token.offset, starts_line);
                if (starts_line && indent < open.back().indent)
                    return {open.back().line, "group " + open.back().label + " is not closed"};
                if (starts_line && indent > open.back().indent)
                    return {token.line, "stray '}' inside group " + open.back().label};
                open.pop_back();
            }
        }
    } catch (const InputError&) {
        return {};
    }
    if (!open.empty()) return {open.back().line, "group " + open.back().label + " is not closed"};
    return {};
}

void throw_unbalanced(const std::string& text, const std::string& path, int line,
                      const std::string& message, int detected_line) {
    const Finding finding = locate_by_indent(text, path, detected_line);
    if (finding.line > 0) throw InputError(where(path, finding.line) + finding.message);
    throw InputError(where(path, line) + message);
}

// ---------------------------------------------------------------------------
// Syntax tree
// ---------------------------------------------------------------------------

struct Attribute {
    std::string              name;
    std::vector<std::string> values;    // one for a simple attribute, one per argument otherwise
    std::vector<int>         lines;     // line of each value
    bool                     complex = false;
    int                      line    = 0;
};

struct Group {
    std::string              name;
    std::vector<std::string> args;
    int                      line = 0;
    std::vector<Attribute>   attributes;
    std::vector<Group>       groups;

    std::string label() const { return name + " (" + join(args, ", ") + ")"; }
};

// ---------------------------------------------------------------------------
// Parser
// ---------------------------------------------------------------------------

const std::map<std::string, std::set<std::string>> allowed_parents = {
    {"cell",            {"library"}},
    {"pin",             {"cell", "bus", "bundle", "test_cell"}},
    {"pg_pin",          {"cell"}},
    {"timing",          {"pin", "bus", "bundle"}},
    {"cell_rise",       {"timing"}},
    {"cell_fall",       {"timing"}},
    {"rise_transition", {"timing"}},
    {"fall_transition", {"timing"}},
};

const std::set<std::string> table_names = {
    "cell_rise", "cell_fall", "rise_transition", "fall_transition"};

class Parser {
public:
    Parser(const std::string& text, const std::string& path, const std::set<std::string>& wanted)
        : text_(text), path_(path), wanted_(wanted), lexer_(text, path) {}

    Group parse() {
        Token first = lexer_.next();
        if (first.kind == TokenKind::end) throw InputError(path_ + ": file holds no library group");
        if (first.kind != TokenKind::word || first.text != "library")
            throw InputError(where(path_, first.line) + "expected the library group, found " +
                             first.shown());

        // Library group
        Group library;
        library.name = first.text;
        library.line = first.line;
        expect('(', library.name);
        library.args = read_args(library.name);
        expect('{', library.name);
        parse_body(library);

        // Nothing after the library
        const Token after = lexer_.next();
        if (after.is('}'))
            throw_unbalanced(text_, path_, after.line, "'}' closes no open group", after.line);
        if (after.kind != TokenKind::end)
            throw_unbalanced(text_, path_, after.line,
                             after.shown() + " follows the end of group " + library.label(), after.line);
        return library;
    }

private:
    void expect(char c, const std::string& name) {
        const Token token = lexer_.next();
        if (!token.is(c))
            throw InputError(where(path_, token.line) + "expected '" + std::string(1, c) + "' after " +
                             name + ", found " + token.shown());
    }

    std::vector<std::string> read_args(const std::string& name, std::vector<int>* lines = nullptr) {
        std::vector<std::string> args;
        while (true) {
            Token token = lexer_.next();
            if (token.is(')')) return args;
            if (token.kind != TokenKind::word && token.kind != TokenKind::string)
                throw InputError(where(path_, token.line) + "unexpected " + token.shown() +
                                 " in the arguments of " + name);
            args.push_back(std::move(token.text));
            if (lines) lines->push_back(token.line);

            const Token& separator = lexer_.peek();
            if (separator.is(',')) {
                lexer_.next();
            } else if (!separator.is(')')) {
                throw InputError(where(path_, separator.line) +
                                 "expected ',' or ')' in the arguments of " + name + ", found " +
                                 separator.shown());
            }
        }
    }

    void parse_body(Group& group) {
        open_.push_back(&group);
        while (true) {
            Token token = lexer_.next();
            if (token.is('}')) break;
            if (token.kind == TokenKind::end)
                throw_unbalanced(text_, path_, group.line, "group " + group.label() + " is not closed",
                                 token.line);
            if (token.kind != TokenKind::word)
                throw InputError(where(path_, token.line) + "unexpected " + token.shown() +
                                 " in group " + group.label());
            read_statement(group, token);
        }
        open_.pop_back();
    }

    void read_statement(Group& group, const Token& name) {
        const Token mark = lexer_.next();

        // Simple attribute
        if (mark.is(':')) {
            Attribute attribute;
            attribute.name = name.text;
            attribute.line = name.line;
            std::vector<std::string> words;
            while (true) {
                const Token& value = lexer_.peek();
                if ((value.kind != TokenKind::word && value.kind != TokenKind::string) ||
                    value.line != mark.line)
                    break;
                words.push_back(lexer_.next().text);
            }
            if (words.empty())
                throw InputError(where(path_, name.line) + "attribute " + name.text + " has no value");
            attribute.values.push_back(join(words, " "));
            attribute.lines.push_back(name.line);
            if (lexer_.peek().is(';')) lexer_.next();
            group.attributes.push_back(std::move(attribute));
            return;
        }

        if (!mark.is('('))
            throw InputError(where(path_, mark.line) + "expected ':' or '(' after " + name.text +
                             ", found " + mark.shown());

        Attribute attribute;
        attribute.name    = name.text;
        attribute.line    = name.line;
        attribute.complex = true;
        attribute.values  = read_args(name.text, &attribute.lines);

        // Complex attribute
        if (!lexer_.peek().is('{')) {
            if (lexer_.peek().is(';')) lexer_.next();
            group.attributes.push_back(std::move(attribute));
            return;
        }

        // Group
        lexer_.next();
        Group child;
        child.name = name.text;
        child.args = std::move(attribute.values);
        child.line = name.line;
        check_placement(child);

        std::set<std::string> sentinels;
        if (skip_child(group, child, sentinels)) {
            lexer_.skip_body(child.line, child.label(), sentinels);
            return;
        }
        parse_body(child);
        group.groups.push_back(std::move(child));
    }

    // A group found inside the wrong parent means a brace above it is missing or stray.
    void check_placement(const Group& child) {
        const auto rule = allowed_parents.find(child.name);
        if (rule == allowed_parents.end() || rule->second.count(open_.back()->name) > 0) return;

        for (std::size_t k = open_.size() - 1; k-- > 0;) {
            if (rule->second.count(open_[k]->name) > 0) {
                const Group* left_open = open_[k + 1];
                throw_unbalanced(text_, path_, left_open->line,
                                 "group " + left_open->label() + " is not closed", child.line);
            }
        }
        throw_unbalanced(text_, path_, child.line,
                         "group " + child.label() + " lies in group " + open_.back()->label() +
                             ", so a '}' above it is stray",
                         child.line);
    }

    bool skip_child(const Group& parent, const Group& child, std::set<std::string>& sentinels) {
        // Cells not asked for
        if (parent.name == "library") {
            if (child.name != "cell") return false;
            if (!child.args.empty() && wanted_.count(child.args[0]) > 0) return false;
            sentinels = {"cell"};
            return true;
        }

        // Power, leakage and test groups
        if (parent.name == "cell") {
            if (child.name == "pin" || child.name == "pg_pin") return false;
            if (child.name == "bus" || child.name == "bundle")
                throw InputError(where(path_, child.line) + "group " + child.label() + " of cell " +
                                 join(parent.args, ", ") + " is not read; only single pins are");
            sentinels = child.name == "test_cell" ? std::set<std::string>{"cell"}
                                                  : std::set<std::string>{"cell", "pin", "pg_pin"};
            return true;
        }

        // Power tables and constraints
        if (parent.name == "pin") {
            if (child.name == "timing") return false;
            sentinels = {"cell", "pin", "pg_pin", "timing"};
            return true;
        }
        if (parent.name == "timing") {
            if (table_names.count(child.name) > 0) return false;
            sentinels = {"cell", "pin", "pg_pin", "timing"};
            return true;
        }
        return false;
    }

    const std::string&           text_;
    const std::string&           path_;
    const std::set<std::string>& wanted_;
    Lexer                        lexer_;
    std::vector<const Group*>    open_;
};

// ---------------------------------------------------------------------------
// Values
// ---------------------------------------------------------------------------

std::string_view trim(std::string_view text) {
    while (!text.empty() && is_space(text.front())) text.remove_prefix(1);
    while (!text.empty() && is_space(text.back())) text.remove_suffix(1);
    return text;
}

bool parse_number(std::string_view text, double& value) {
    text = trim(text);
    if (!text.empty() && text.front() == '+') text.remove_prefix(1);
    if (text.empty()) return false;
    const auto result = std::from_chars(text.data(), text.data() + text.size(), value);
    return result.ec == std::errc() && result.ptr == text.data() + text.size() && std::isfinite(value);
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
        std::size_t         start = 0;
        while (true) {
            const auto comma = list.find(',', start);
            const auto length = comma == std::string::npos ? std::string::npos : comma - start;
            const auto piece  = trim(std::string_view(list).substr(start, length));
            double     value  = 0.0;
            if (!parse_number(piece, value))
                throw InputError(where(path_, line) + "malformed number '" + std::string(piece) +
                                 "' in " + name + " of " + context);
            values.push_back(value);
            if (comma == std::string::npos) return values;
            start = comma + 1;
        }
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
        }
        if (pin.direction.empty())
            throw InputError(where(path_, group.line) + context + " has no direction");

        for (const auto& child : group.groups)
            if (child.name == "timing") pin.timing.push_back(timing(child, context));
        return pin;
    }

    TimingGroup timing(const Group& group, const std::string& pin_context) const {
        TimingGroup timing;
        for (const auto& attribute : group.attributes) {
            if (attribute.name == "related_pin") timing.related_pin = simple(attribute);
            if (attribute.name == "timing_sense") timing.timing_sense = simple(attribute);
            if (attribute.name == "timing_type") timing.timing_type = simple(attribute);
        }
        if (timing.related_pin.empty())
            throw InputError(where(path_, group.line) + "timing group of " + pin_context +
                             " has no related_pin");
        if (timing.timing_type.empty()) timing.timing_type = "combinational";

        const std::string context = pin_context + " related_pin " + timing.related_pin;
        for (const auto& child : group.groups) {
            if (table_names.count(child.name) == 0) continue;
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
            auto& index = attribute.name == "index_1" ? table.index_1 : table.index_2;
            for (std::size_t i = 0; i < attribute.values.size(); ++i) {
                const auto part =
                    numbers(attribute.values[i], attribute.lines[i], attribute.name, context);
                index.insert(index.end(), part.begin(), part.end());
            }
        }

        // Values
        if (rows == nullptr)
            throw InputError(where(path_, group.line) + "table " + context + " has no values");
        for (std::size_t i = 0; i < rows->values.size(); ++i)
            table.values.push_back(numbers(rows->values[i], rows->lines[i], "values", context));

        check_shape(table, group.line, context);
        return table;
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

std::string read_text(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw InputError(path + ": cannot be read");
    std::ostringstream buffer;
    buffer << in.rdbuf();
    return buffer.str();
}

}  // namespace

// ---------------------------------------------------------------------------
// Library
// ---------------------------------------------------------------------------

KitLibrary read_liberty(const std::string& path, const std::vector<std::string>& cell_names) {
    const std::string           text = read_text(path);
    const std::set<std::string> wanted(cell_names.begin(), cell_names.end());
    const Group                 library = Parser(text, path, wanted).parse();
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
