#include "liberty/table.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <stdexcept>

#include "config/error.hpp"

namespace ixems::liberty {

namespace {

// Same interval choice as OpenSTA: clamped to the first or last interval, and a point on an
// inner grid line takes the interval that starts there.
size_t find_interval(const std::vector<double>& axis, double x)
{
    size_t size = axis.size();
    if (size <= 1 || x <= axis.front())
        return 0;
    if (x >= axis.back())
        return size - 2;
    size_t lower = 0;
    size_t upper = size - 1;
    while (upper - lower > 1) {
        size_t middle = (lower + upper) / 2;
        if (x >= axis[middle])
            lower = middle;
        else
            upper = middle;
    }
    return lower;
}

std::vector<double> read_index(const Group& table_group, const Group* template_group, const std::string& name)
{
    const Attribute* attribute = table_group.attribute(name);
    const Group* owner = &table_group;
    if (!attribute && template_group) {
        attribute = template_group->attribute(name);
        owner = template_group;
    }
    if (!attribute)
        return {};

    std::vector<double> index;
    for (size_t i = 0; i < attribute->values.size(); ++i) {
        long line = i < attribute->value_lines.size() ? attribute->value_lines[i] : attribute->line;
        for (double number : parse_numbers(attribute->values[i], owner->source, line))
            index.push_back(number);
    }
    if (index.empty())
        throw InputError(at_line(owner->source, attribute->line) + name + " is empty");
    for (size_t i = 1; i < index.size(); ++i)
        if (!(index[i] > index[i - 1]))
            throw InputError(at_line(owner->source, attribute->line) + name + " is not strictly increasing");
    return index;
}

}  // namespace

std::vector<double> parse_numbers(const std::string& text, const std::string& source, long line)
{
    std::vector<double> numbers;
    size_t position = 0;
    while (position < text.size()) {
        size_t end = text.find(',', position);
        if (end == std::string::npos)
            end = text.size();
        std::string field = text.substr(position, end - position);
        size_t begin = field.find_first_not_of(" \t\r\n");
        size_t last = field.find_last_not_of(" \t\r\n");
        if (begin == std::string::npos)
            throw InputError(at_line(source, line) + "empty number in \"" + text + "\"");
        field = field.substr(begin, last - begin + 1);

        errno = 0;
        char* stop = nullptr;
        double number = std::strtod(field.c_str(), &stop);
        if (stop == field.c_str() || *stop != '\0' || errno == ERANGE || !std::isfinite(number))
            throw InputError(at_line(source, line) + "bad number '" + field + "'");
        numbers.push_back(number);
        position = end + 1;
    }
    return numbers;
}

double Table::lookup(double x1, double x2) const
{
    if (values.empty() || values.front().empty())
        throw std::logic_error("lookup in an empty table");

    size_t size_1 = index_1.size();
    size_t size_2 = index_2.size();
    if (size_1 <= 1 && size_2 <= 1)
        return values[0][0];

    // ONE AXIS ONLY
    if (size_1 <= 1) {
        size_t j = find_interval(index_2, x2);
        double d2 = (x2 - index_2[j]) / (index_2[j + 1] - index_2[j]);
        return (1 - d2) * values[0][j] + d2 * values[0][j + 1];
    }
    if (size_2 <= 1) {
        size_t i = find_interval(index_1, x1);
        double d1 = (x1 - index_1[i]) / (index_1[i + 1] - index_1[i]);
        return (1 - d1) * values[i][0] + d1 * values[i + 1][0];
    }

    // BILINEAR
    size_t i = find_interval(index_1, x1);
    size_t j = find_interval(index_2, x2);
    double d1 = (x1 - index_1[i]) / (index_1[i + 1] - index_1[i]);
    double d2 = (x2 - index_2[j]) / (index_2[j + 1] - index_2[j]);
    return (1 - d1) * (1 - d2) * values[i][j]
        + d1 * (1 - d2) * values[i + 1][j]
        + d1 * d2 * values[i + 1][j + 1]
        + (1 - d1) * d2 * values[i][j + 1];
}

Table read_table(const Group& table_group, const Group* template_group)
{
    const std::string& source = table_group.source;
    Table table;

    bool scalar = table_group.name() == "scalar";
    if (!scalar) {
        if (!template_group && !table_group.attribute("index_1"))
            throw InputError(at_line(source, table_group.line) + table_group.type + " has no index_1 and no template");
        table.index_1 = read_index(table_group, template_group, "index_1");
        table.index_2 = read_index(table_group, template_group, "index_2");
        if (table.index_1.empty() && !table.index_2.empty())
            throw InputError(at_line(source, table_group.line) + table_group.type + " has index_2 but no index_1");
    }

    const Attribute* values = table_group.attribute("values");
    if (!values)
        throw InputError(at_line(source, table_group.line) + table_group.type + " has no values");
    std::vector<long> row_lines;
    for (size_t i = 0; i < values->values.size(); ++i) {
        long line = i < values->value_lines.size() ? values->value_lines[i] : values->line;
        table.values.push_back(parse_numbers(values->values[i], source, line));
        row_lines.push_back(line);
    }

    // SHAPE
    size_t rows = std::max<size_t>(table.index_1.size(), 1);
    size_t columns = std::max<size_t>(table.index_2.size(), 1);
    if (table.index_2.empty() && table.values.size() == 1 && table.values[0].size() == rows && rows > 1) {
        // A one-dimensional table lists its values in one string.
        std::vector<double> row = table.values[0];
        table.values.clear();
        for (double value : row)
            table.values.push_back({value});
        row_lines.assign(rows, row_lines.front());
    }
    if (table.values.size() != rows)
        throw InputError(at_line(source, values->line) + table_group.type + " has " + std::to_string(table.values.size())
                         + " rows of values for " + std::to_string(rows) + " index_1 entries");
    for (size_t i = 0; i < rows; ++i)
        if (table.values[i].size() != columns)
            throw InputError(at_line(source, row_lines[i]) + table_group.type + " row " + std::to_string(i + 1) + " has "
                             + std::to_string(table.values[i].size()) + " values for " + std::to_string(columns)
                             + " index_2 entries");
    return table;
}

}  // namespace ixems::liberty
