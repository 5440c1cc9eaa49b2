#pragma once

#include <string>
#include <vector>

namespace ixems::liberty {

struct Attribute {
    std::string name;
    std::vector<std::string> values;  // unquoted
    long line = 0;
    bool complex = false;  // "a(v1, v2);" rather than "a : v;"
    std::vector<long> value_lines;  // where each value starts
};

struct Group {
    std::string type;
    std::vector<std::string> names;
    std::vector<Attribute> attributes;
    std::vector<Group> groups;
    long line = 0;
    std::string source;  // file or text the group was read from

    const Attribute* attribute(const std::string& name) const;
    std::string value(const std::string& name) const;  // "" if absent
    std::vector<const Group*> children(const std::string& type) const;
    std::string name() const;  // first name, "" if none
};

Group parse_file(const std::string& path);
Group parse_text(const std::string& text, const std::string& source);

}  // namespace ixems::liberty
