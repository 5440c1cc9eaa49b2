#include "ibis/writer.hpp"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <vector>

#include "config/error.hpp"
#include "ibis/rows.hpp"

namespace ixems::ibis {

namespace {

constexpr size_t kLineLength = 80;
constexpr int kColumn = 15;   // width of a table column

std::string number(double value)
{
    if (std::isnan(value))
        return "NA";
    if (!std::isfinite(value))
        throw InputError("IBIS writer: a value is not finite");
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.7g", value);
    return buffer;
}

std::string padded(const std::string& text, size_t width)
{
    return text.size() >= width ? text + " " : text + std::string(width - text.size(), ' ');
}

// Fields in columns of kColumn characters after a first column of the given width
std::string columns(const std::string& first, const std::vector<std::string>& fields, size_t first_width = kColumn)
{
    std::string line = padded(first, first_width);
    for (size_t i = 0; i < fields.size(); ++i)
        line += i + 1 < fields.size() ? padded(fields[i], kColumn) : fields[i];
    return line;
}

// Splits text at spaces into lines that fit beside nothing else
std::vector<std::string> wrapped(const std::string& text)
{
    std::vector<std::string> lines;
    std::string line;
    size_t at = 0;
    while (at < text.size()) {
        size_t end = text.find(' ', at);
        if (end == std::string::npos)
            end = text.size();
        const std::string word = text.substr(at, end - at);
        at = end + 1;
        if (word.empty())
            continue;
        if (!line.empty() && line.size() + 1 + word.size() > kLineLength) {
            lines.push_back(line);
            line.clear();
        }
        line += (line.empty() ? "" : " ") + word;
    }
    if (!line.empty())
        lines.push_back(line);
    return lines;
}

class Writer {
public:
    explicit Writer(const File& file) : file_(file) {}

    std::string write()
    {
        check_file_name();
        if (file_.components.empty())
            throw InputError("IBIS writer: the file has no [Component]");
        if (file_.models.empty())
            throw InputError("IBIS writer: the file has no [Model]");

        // HEADER
        keyword("IBIS Ver", text(file_.ibis_version, "[IBIS Ver]"));
        keyword("File Name", file_.file_name);
        keyword("File Rev", text(file_.file_rev, "[File Rev]"));
        if (!file_.date.empty())
            keyword("Date", text(file_.date, "[Date]"));
        if (!file_.source.empty()) {
            keyword("Source", "");
            for (const std::string& line : wrapped(text(file_.source, "[Source]")))
                lines_.push_back(line);
        }
        if (!file_.notes.empty()) {
            keyword("Notes", "");
            for (const std::string& note : file_.notes)
                for (const std::string& line : wrapped(text(note, "[Notes]")))
                    lines_.push_back(line);
        }

        std::set<std::string> model_names;
        for (const Model& model : file_.models)
            if (!model_names.insert(model.name).second)
                throw InputError("IBIS writer: [Model] " + model.name + " is written twice");

        for (const Component& component : file_.components)
            write_component(component, model_names);
        for (const Model& model : file_.models)
            write_model(model);
        lines_.push_back("[End]");

        std::string out;
        for (const std::string& line : lines_) {
            if (line.size() > kLineLength)
                throw InputError("IBIS writer: line over " + std::to_string(kLineLength) + " characters: " + line);
            out += line + "\n";
        }
        return out;
    }

private:
    const File& file_;
    std::vector<std::string> lines_;

    void check_file_name() const
    {
        const std::string& name = file_.file_name;
        const std::string suffix = ".ibs";
        bool lower = !name.empty();
        for (char c : name)
            if (std::isupper(static_cast<unsigned char>(c)) || std::isspace(static_cast<unsigned char>(c)) ||
                c == '/' || c == '|')
                lower = false;
        if (!lower || name.size() <= suffix.size() || name.compare(name.size() - suffix.size(), suffix.size(), suffix))
            throw InputError("IBIS writer: [File Name] '" + name +
                             "' must be a lower-case file name ending in .ibs");
    }

    // A '|' would start a comment and a '[' at the start of a line a keyword, so the reader would lose them
    static const std::string& text(const std::string& value, const std::string& where)
    {
        if (value.find_first_of("|\n\r\t") != std::string::npos)
            throw InputError("IBIS writer: " + where + " '" + value + "' holds a '|', a tab or a line break");
        const size_t start = value.find_first_not_of(' ');
        if (start != std::string::npos && value[start] == '[')
            throw InputError("IBIS writer: " + where + " '" + value + "' starts with '['");
        return value;
    }

    static const std::string& name(const std::string& value, const std::string& where)
    {
        if (value.empty() || value.find_first_of(" |[]") != std::string::npos)
            throw InputError("IBIS writer: " + where + " name '" + value + "' is empty or holds a space, '|' or bracket");
        return text(value, where);
    }

    void keyword(const std::string& word, const std::string& argument)
    {
        const std::string head = "[" + word + "]";
        lines_.push_back(argument.empty() ? head : padded(head, 21) + argument);
    }

    // typ, then min and max, or NA for those in a typ-only file
    std::vector<std::string> triple(const Triple& values, const std::string& where) const
    {
        if (std::isnan(values[typ]))
            throw InputError("IBIS writer: " + where + " has no typ value");
        std::vector<std::string> fields{number(values[typ])};
        for (int c : {min, max})
            fields.push_back(file_.typ_only ? "NA" : number(values[c]));
        return fields;
    }

    void header(const std::string& first, const std::string& second, const std::string& third,
                const std::string& fourth)
    {
        lines_.push_back(columns("| " + first, {second, third, fourth}));
    }

    void write_component(const Component& component, const std::set<std::string>& model_names)
    {
        keyword("Component", name(component.name, "[Component]"));
        if (component.manufacturer.empty())
            throw InputError("IBIS writer: [Component] " + component.name + " has no [Manufacturer]");
        keyword("Manufacturer", text(component.manufacturer, "[Manufacturer]"));

        keyword("Package", "");
        header("variable", "typ", "min", "max");
        lines_.push_back(columns("R_pkg", triple(component.r_pkg, "R_pkg")));
        lines_.push_back(columns("L_pkg", triple(component.l_pkg, "L_pkg")));
        lines_.push_back(columns("C_pkg", triple(component.c_pkg, "C_pkg")));

        if (component.pins.empty())
            throw InputError("IBIS writer: [Component] " + component.name + " has no pins");
        lines_.push_back("[Pin]  signal_name     model_name      R_pin     L_pin     C_pin");
        for (const Pin& pin : component.pins) {
            const bool rail = pin.model == "POWER" || pin.model == "GND" || pin.model == "NC";
            if (!rail && !model_names.count(pin.model))
                throw InputError("IBIS writer: pin " + pin.name + " names model " + pin.model +
                                 ", which the file does not define");
            lines_.push_back(padded(name(pin.name, "pin"), 7) + padded(name(pin.signal, "signal"), 16) +
                             padded(name(pin.model, "pin model"), 16) + "NA        NA        NA");
        }
    }

    void write_model(const Model& model)
    {
        const std::string where = "[Model] " + model.name;
        keyword("Model", name(model.name, "[Model]"));
        lines_.push_back(columns("Model_type", {name(model.model_type, "Model_type")}));
        if (!model.polarity.empty())
            lines_.push_back(columns("Polarity", {name(model.polarity, "Polarity")}));
        if (!model.enable.empty())
            lines_.push_back(columns("Enable", {name(model.enable, "Enable")}));
        const std::pair<const char*, double> parameters[] = {{"Vinl", model.vinl},   {"Vinh", model.vinh},
                                                             {"Vmeas", model.vmeas}, {"Cref", model.cref},
                                                             {"Rref", model.rref},   {"Vref", model.vref}};
        for (const auto& [label, value] : parameters) {
            if (std::isnan(value))
                throw InputError("IBIS writer: " + where + " has no value for " + label);
            lines_.push_back(label + std::string(" = ") + number(value));
        }
        header("variable", "typ", "min", "max");
        lines_.push_back(columns("C_comp", triple(model.c_comp, where + " C_comp")));

        const auto range = [&](const std::string& word, const Triple& values) {
            const std::vector<std::string> fields = triple(values, where + " [" + word + "]");
            keyword(word, columns(fields[0], {fields[1], fields[2]}));
        };
        range("Temperature Range", model.temperature_range);
        range("Voltage Range", model.voltage_range);

        if (model.iv.empty())
            throw InputError("IBIS writer: " + where + " has no I-V table");
        std::set<std::string> written;
        for (const IvTable& table : model.iv) {
            if (table.keyword != "Pulldown" && table.keyword != "Pullup" && table.keyword != "GND Clamp" &&
                table.keyword != "POWER Clamp")
                throw InputError("IBIS writer: " + where + " has an I-V table named '" + table.keyword + "'");
            if (!written.insert(table.keyword).second)
                throw InputError("IBIS writer: " + where + " has two [" + table.keyword + "] tables");
            keyword(table.keyword, "");
            header("Voltage", "I(typ)", "I(min)", "I(max)");
            rows(table.voltage, table.current, where + " [" + table.keyword + "]");
        }

        write_ramp(model.ramp, where);

        for (const Waveform& waveform : model.waveforms) {
            const std::string table = where + " [" + waveform.keyword + "]";
            if (waveform.keyword != "Rising Waveform" && waveform.keyword != "Falling Waveform")
                throw InputError("IBIS writer: " + where + " has a waveform named '" + waveform.keyword + "'");
            keyword(waveform.keyword, "");
            lines_.push_back("R_fixture = " + number(waveform.r_fixture));
            if (std::isnan(waveform.v_fixture[typ]))
                throw InputError("IBIS writer: " + table + " has no typ V_fixture");
            lines_.push_back("V_fixture = " + number(waveform.v_fixture[typ]));
            if (!file_.typ_only) {
                // Both are optional, so a corner without its own rail leaves its line out
                if (!std::isnan(waveform.v_fixture[min]))
                    lines_.push_back("V_fixture_min = " + number(waveform.v_fixture[min]));
                if (!std::isnan(waveform.v_fixture[max]))
                    lines_.push_back("V_fixture_max = " + number(waveform.v_fixture[max]));
            }
            header("time", "V(typ)", "V(min)", "V(max)");
            rows(waveform.time, waveform.voltage, table);
        }
    }

    void write_ramp(const Ramp& ramp, const std::string& where)
    {
        keyword("Ramp", "");
        lines_.push_back(padded("| variable", 11) + padded("typ", 23) + padded("min", 23) + "max");
        const auto line = [&](const char* label, const Triple& dv, const Triple& dt) {
            std::string text = padded(label, 11);
            for (int c = typ; c <= max; ++c) {
                const bool absent = std::isnan(dv[c]) || std::isnan(dt[c]) || (file_.typ_only && c != typ);
                if (c == typ && absent)
                    throw InputError("IBIS writer: " + where + " [Ramp] " + label + " has no typ value");
                const std::string field = absent ? "NA" : number(dv[c]) + "/" + number(dt[c]);
                text += c < max ? padded(field, 23) : field;
            }
            lines_.push_back(text);
        };
        line("dV/dt_r", ramp.dv_rise, ramp.dt_rise);
        line("dV/dt_f", ramp.dv_fall, ramp.dt_fall);
        lines_.push_back("R_load = " + number(ramp.r_load));
    }

    void rows(const std::vector<double>& x, const std::vector<Triple>& y, const std::string& where)
    {
        if (x.size() != y.size())
            throw InputError("IBIS writer: " + where + " has " + std::to_string(x.size()) + " x values and " +
                             std::to_string(y.size()) + " rows");
        if (x.size() < 2)
            throw InputError("IBIS writer: " + where + " has fewer than 2 rows");
        if (x.size() > kMaxRows)
            throw InputError("IBIS writer: " + where + " has " + std::to_string(x.size()) + " rows, over the " +
                             std::to_string(kMaxRows) + " that IBIS allows");
        for (size_t i = 0; i < x.size(); ++i) {
            if (std::isnan(x[i]))
                throw InputError("IBIS writer: " + where + " row " + std::to_string(i + 1) + " has no x value");
            lines_.push_back(columns(number(x[i]), triple(y[i], where + " row " + std::to_string(i + 1))));
        }
    }
};

}  // namespace

std::string write_ibs(const File& file)
{
    return Writer(file).write();
}

void save_ibs(const File& file, const std::string& path)
{
    const std::string text = write_ibs(file);
    std::ofstream out(path, std::ios::binary);
    out << text;
    out.close();
    if (!out)
        throw InputError(path + ": cannot write the IBIS file");
}

}  // namespace ixems::ibis
