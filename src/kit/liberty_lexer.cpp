// ---------------------------------------------------------------------------
// liberty_lexer.cpp  Liberty tokens, lexer and brace fault locator
// ---------------------------------------------------------------------------
#include "kit/liberty_lexer.h"

#include <algorithm>
#include <vector>

#include "base/errors.h"
#include "base/text.h"
#include "kit/liberty_parser.h"

namespace keld {

namespace {

// Character classes
bool is_punctuation(char c) {
    return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',';
}

bool is_name_char(char c) {
    return (c >= 'a' && c <= 'z') || (c >= 'A' && c <= 'Z') || (c >= '0' && c <= '9') || c == '_';
}

}  // namespace

// ---------------------------------------------------------------------------
// Lexer
// ---------------------------------------------------------------------------

void Lexer::skip_body(int open_line, const std::string& label,
                      const std::set<std::string>& sentinels) {
    int  depth      = 1;
    bool line_start = false;
    const std::size_t size = text_.size();
    while (pos_ < size) {
        if (step_line_end()) {
            line_start = true;
            continue;
        }
        const char c = text_[pos_];
        if (c == ' ' || c == '\t' || c == '\r') {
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

bool Lexer::step_line_end() {
    if (text_[pos_] != '\n') return false;
    ++line_;
    ++pos_;
    return true;
}

bool Lexer::at_continuation(std::size_t at) const {
    std::size_t p = at + 1;
    while (p < text_.size() && (text_[p] == ' ' || text_[p] == '\t' || text_[p] == '\r')) ++p;
    return p >= text_.size() || text_[p] == '\n';
}

void Lexer::skip_continuation() {
    const auto newline = text_.find('\n', pos_);
    if (newline == std::string::npos) {
        pos_ = text_.size();
        return;
    }
    pos_ = newline + 1;
    ++line_;
}

void Lexer::skip_comment() {
    const int  start_line = line_;
    const auto close      = text_.find("*/", pos_ + 2);
    if (close == std::string::npos)
        throw InputError(where(path_, start_line) + "comment is not closed");
    for (std::size_t p = pos_; p < close; ++p)
        if (text_[p] == '\n') ++line_;
    pos_ = close + 2;
}

void Lexer::throw_unterminated(std::size_t start, int start_line) const {
    const auto end = text_.find('\n', start);
    const auto shown = text_.substr(start, std::min<std::size_t>(40, end - start));
    throw InputError(where(path_, start_line) + "string is not terminated: " + shown);
}

// A string continued onto a line that opens with a quote is reported as
// unterminated at its own line, because it is a row of values that lost its
// closing quote.
std::string Lexer::scan_string(bool keep) {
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

Token Lexer::scan() {
    const std::size_t size = text_.size();

    // Blanks, continuations, comments
    while (pos_ < size) {
        if (step_line_end()) continue;
        const char c = text_[pos_];
        if (is_blank(c)) {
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
            if (is_blank(d) || is_punctuation(d) || d == '"') break;
            if (d == '/' && pos_ + 1 < size && text_[pos_ + 1] == '*') break;
            if (d == '\\' && at_continuation(pos_)) break;
            ++pos_;
        }
        token.text = text_.substr(start, pos_ - start);
    }
    return token;
}

// ---------------------------------------------------------------------------
// Unbalanced braces
// ---------------------------------------------------------------------------

namespace {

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

}  // namespace

void throw_unbalanced(const std::string& text, const std::string& path, int line,
                      const std::string& message, int detected_line) {
    const Finding finding = locate_by_indent(text, path, detected_line);
    if (finding.line > 0) throw InputError(where(path, finding.line) + finding.message);
    throw InputError(where(path, line) + message);
}

}  // namespace keld
