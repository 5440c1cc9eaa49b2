#include "liberty/parser.hpp"

#include <cctype>
#include <fstream>
#include <sstream>

#include "config/error.hpp"

namespace ixems::liberty {

const Attribute* Group::attribute(const std::string& name) const
{
    for (const Attribute& attribute : attributes)
        if (attribute.name == name)
            return &attribute;
    return nullptr;
}

std::string Group::value(const std::string& name) const
{
    const Attribute* found = attribute(name);
    if (!found || found->values.empty())
        return "";
    return found->values.front();
}

std::vector<const Group*> Group::children(const std::string& type) const
{
    std::vector<const Group*> found;
    for (const Group& group : groups)
        if (group.type == type)
            found.push_back(&group);
    return found;
}

std::string Group::name() const
{
    return names.empty() ? "" : names.front();
}

namespace {

bool is_word_char(char c)
{
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '.' || c == '-' || c == '+'
        || c == '[' || c == ']' || c == '!' || c == '$' || c == '&' || c == '|' || c == '*' || c == '\''
        || c == '/' || c == '^';
}

std::string trim(const std::string& text)
{
    size_t begin = text.find_first_not_of(" \t\r\n");
    if (begin == std::string::npos)
        return "";
    size_t end = text.find_last_not_of(" \t\r\n");
    return text.substr(begin, end - begin + 1);
}

class Parser {
public:
    Parser(const std::string& text, const std::string& source) : text_(text), source_(source) {}

    Group parse()
    {
        skip_space(true);
        if (at_end())
            fail(line_, "no library group");

        long statement_line = line_;
        std::string type = read_word();
        if (type.empty())
            fail(line_, "garbled statement starting with '" + snippet() + "'");
        skip_space(true);
        if (peek() != '(')
            fail(statement_line, "expected a library group, found '" + type + "'");
        std::vector<std::string> names = read_arguments(statement_line);
        skip_space(true);
        if (peek() != '{')
            fail(statement_line, "expected '{' to open group " + type);
        ++position_;
        Group library = read_group_body(type, names, statement_line);
        if (library.type != "library")
            fail(statement_line, "top group is '" + library.type + "', expected library");

        skip_space(true);
        if (!at_end()) {
            if (peek() == '}')
                fail(line_, "unbalanced braces: '}' with no open group");
            fail(line_, "text after the end of the library group");
        }
        return library;
    }

private:
    const std::string& text_;
    std::string source_;
    size_t position_ = 0;
    long line_ = 1;

    [[noreturn]] void fail(long line, const std::string& cause) const
    {
        throw InputError(at_line(source_, line) + cause);
    }

    bool at_end() const { return position_ >= text_.size(); }
    char peek() const { return at_end() ? '\0' : text_[position_]; }
    char peek_next() const { return position_ + 1 < text_.size() ? text_[position_ + 1] : '\0'; }

    std::string snippet() const
    {
        size_t end = text_.find('\n', position_);
        std::string rest = text_.substr(position_, end == std::string::npos ? std::string::npos : end - position_);
        return trim(rest.substr(0, 40));
    }

    void advance()
    {
        if (text_[position_] == '\n')
            ++line_;
        ++position_;
    }

    // Skips blanks, comments and line continuations, and newlines too when asked. The result
    // tells whether a newline was passed.
    bool skip_space(bool newlines)
    {
        bool passed_newline = false;
        while (!at_end()) {
            char c = peek();
            if (c == '\n') {
                if (!newlines)
                    return passed_newline;
                passed_newline = true;
                advance();
            } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f') {
                advance();
            } else if (c == '\\' && (peek_next() == '\n' || peek_next() == '\r')) {
                advance();
                while (!at_end() && peek() != '\n')
                    advance();
                if (!at_end())
                    advance();
            } else if (c == '/' && peek_next() == '*') {
                long opened = line_;
                advance();
                advance();
                while (!at_end() && !(peek() == '*' && peek_next() == '/'))
                    advance();
                if (at_end())
                    fail(opened, "comment is not closed");
                advance();
                advance();
            } else if (c == '/' && peek_next() == '/') {
                while (!at_end() && peek() != '\n')
                    advance();
            } else {
                break;
            }
        }
        return passed_newline;
    }

    std::string read_word()
    {
        std::string word;
        while (!at_end() && is_word_char(peek()) && !(peek() == '/' && (peek_next() == '*' || peek_next() == '/'))) {
            word += peek();
            advance();
        }
        return word;
    }

    std::string read_quoted()
    {
        long opened = line_;
        advance();
        std::string value;
        while (true) {
            if (at_end())
                fail(opened, "quoted string is not closed");
            char c = peek();
            if (c == '"') {
                advance();
                return value;
            }
            if (c == '\\' && (peek_next() == '\n' || peek_next() == '\r')) {
                advance();
                while (!at_end() && peek() != '\n')
                    advance();
                if (!at_end())
                    advance();
                continue;
            }
            if (c == '\\' && peek_next() == '"') {
                advance();
                c = '"';
            }
            value += c;
            advance();
        }
    }

    // Arguments of a group or complex attribute, from '(' to ')'
    std::vector<std::string> read_arguments(long statement_line, std::vector<long>* value_lines = nullptr)
    {
        advance();
        std::vector<std::string> values;
        skip_space(true);
        if (peek() == ')') {
            advance();
            return values;
        }
        while (true) {
            skip_space(true);
            if (value_lines)
                value_lines->push_back(line_);
            std::string value;
            if (peek() == '"') {
                value = read_quoted();
            } else {
                while (!at_end()) {
                    char c = peek();
                    if (c == ',' || c == ')' || c == '\n')
                        break;
                    if (c == '(' || c == '{' || c == '}' || c == ';' || c == '"')
                        fail(line_, "garbled argument list near '" + snippet() + "'");
                    if (c == '\\' && (peek_next() == '\n' || peek_next() == '\r'))
                        break;
                    if (c == '/' && peek_next() == '*')
                        break;
                    value += c;
                    advance();
                }
                value = trim(value);
            }
            skip_space(true);
            if (at_end())
                fail(statement_line, "argument list is not closed");
            char c = peek();
            if (c == ',') {
                values.push_back(value);
                advance();
                continue;
            }
            if (c == ')') {
                values.push_back(value);
                advance();
                return values;
            }
            fail(line_, "garbled argument list near '" + snippet() + "'");
        }
    }

    // A statement ends at ';', or at a newline or '}' when the semicolon is left out.
    void end_statement(long statement_line, const std::string& name)
    {
        bool newline = skip_space(false);
        if (peek() == ';') {
            advance();
            return;
        }
        if (newline || at_end() || peek() == '\n' || peek() == '}')
            return;
        fail(statement_line, "garbled statement '" + name + "' near '" + snippet() + "'");
    }

    std::string read_simple_value(long statement_line, const std::string& name)
    {
        skip_space(false);
        if (peek() == '"')
            return read_quoted();
        std::string value;
        while (!at_end()) {
            char c = peek();
            if (c == ';' || c == '\n' || c == '}')
                break;
            if (c == '{' || c == '"' || c == ':')
                fail(statement_line, "garbled value for '" + name + "' near '" + snippet() + "'");
            if (c == '\\' && (peek_next() == '\n' || peek_next() == '\r')) {
                skip_space(false);
                continue;
            }
            if (c == '/' && (peek_next() == '*' || peek_next() == '/'))
                break;
            value += c;
            advance();
        }
        value = trim(value);
        if (value.empty())
            fail(statement_line, "attribute '" + name + "' has no value");
        return value;
    }

    Group read_group_body(const std::string& type, const std::vector<std::string>& names, long opened)
    {
        Group group;
        group.type = type;
        group.names = names;
        group.line = opened;
        group.source = source_;

        while (true) {
            skip_space(true);
            if (at_end())
                fail(opened, "unbalanced braces: group " + type + " opened here is not closed");
            if (peek() == '}') {
                advance();
                return group;
            }

            long statement_line = line_;
            std::string name = read_word();
            if (name.empty())
                fail(statement_line, "garbled statement starting with '" + snippet() + "'");
            skip_space(false);

            char c = peek();
            if (c == ':') {
                advance();
                Attribute attribute;
                attribute.name = name;
                attribute.line = statement_line;
                attribute.values.push_back(read_simple_value(statement_line, name));
                attribute.value_lines.push_back(statement_line);
                end_statement(statement_line, name);
                group.attributes.push_back(std::move(attribute));
            } else if (c == '(') {
                std::vector<long> value_lines;
                std::vector<std::string> arguments = read_arguments(statement_line, &value_lines);
                bool newline = skip_space(true);
                if (peek() == '{') {
                    advance();
                    group.groups.push_back(read_group_body(name, arguments, statement_line));
                } else {
                    Attribute attribute;
                    attribute.name = name;
                    attribute.values = std::move(arguments);
                    attribute.value_lines = std::move(value_lines);
                    attribute.line = statement_line;
                    attribute.complex = true;
                    if (peek() == ';')
                        advance();
                    else if (!(newline || peek() == '}' || at_end()))
                        fail(statement_line, "garbled statement '" + name + "' near '" + snippet() + "'");
                    group.attributes.push_back(std::move(attribute));
                }
            } else {
                fail(statement_line, "garbled statement '" + name + "' near '" + snippet() + "'");
            }
        }
    }
};

}  // namespace

Group parse_text(const std::string& text, const std::string& source)
{
    Parser parser(text, source);
    return parser.parse();
}

Group parse_file(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw InputError(at_line(path, 0) + "cannot open Liberty file");
    std::ostringstream buffer;
    buffer << in.rdbuf();
    if (in.bad())
        throw InputError(at_line(path, 0) + "cannot read Liberty file");
    return parse_text(buffer.str(), path);
}

}  // namespace ixems::liberty
