// ---------------------------------------------------------------------------
// liberty_parser.cpp  Liberty syntax tree and parser
// ---------------------------------------------------------------------------
#include "kit/liberty_parser.h"

#include <map>
#include <utility>

#include "base/errors.h"
#include "base/names.h"
#include "kit/liberty_lexer.h"

namespace keld {

namespace {

std::string join(const std::vector<std::string>& items, const char* separator) {
    std::string out;
    for (std::size_t i = 0; i < items.size(); ++i) {
        if (i > 0) out += separator;
        out += items[i];
    }
    return out;
}

}  // namespace

// ---------------------------------------------------------------------------
// Syntax tree
// ---------------------------------------------------------------------------

std::string Group::label() const { return name + " (" + join(args, ", ") + ")"; }

// ---------------------------------------------------------------------------
// Parser
// ---------------------------------------------------------------------------

namespace {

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
            if (is_table_name(child.name)) return false;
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

}  // namespace

Group parse_liberty(const std::string& text, const std::string& path,
                    const std::set<std::string>& wanted_cells) {
    return Parser(text, path, wanted_cells).parse();
}

}  // namespace keld
