// ---------------------------------------------------------------------------
// liberty_lexer.h  Liberty tokens, lexer and brace fault locator
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <set>
#include <string>
#include <utility>

namespace keld {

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
    void skip_body(int open_line, const std::string& label, const std::set<std::string>& sentinels);

private:
    bool at_continuation(std::size_t at) const;
    bool step_line_end();
    void skip_continuation();
    void skip_comment();
    [[noreturn]] void throw_unterminated(std::size_t start, int start_line) const;
    std::string scan_string(bool keep);
    Token scan();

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

// Throws InputError for a brace fault met at detected_line. Indents name the
// faulty line where they can; otherwise line and message are reported.
[[noreturn]] void throw_unbalanced(const std::string& text, const std::string& path, int line,
                                   const std::string& message, int detected_line);

}  // namespace keld
