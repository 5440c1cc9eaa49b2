#include "ibis/reader.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <set>
#include <sstream>
#include <vector>

#include "config/error.hpp"
#include "ibis/rows.hpp"

namespace ixems::ibis {

namespace {

constexpr double kAbsent = std::numeric_limits<double>::quiet_NaN();

std::string trim(const std::string& text)
{
    const size_t begin = text.find_first_not_of(" \t\r");
    if (begin == std::string::npos)
        return "";
    return text.substr(begin, text.find_last_not_of(" \t\r") - begin + 1);
}

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::vector<std::string> fields_of(const std::string& text)
{
    std::istringstream in(text);
    std::vector<std::string> fields;
    for (std::string field; in >> field;)
        fields.push_back(field);
    return fields;
}

bool is_na(const std::string& field)
{
    return lower(field) == "na";
}

// An IBIS number: a mantissa, an exponent or one scale letter, then any unit letters (1.5pF, 3.3V)
bool parse_number(const std::string& field, double& value)
{
    size_t at = 0;
    const size_t n = field.size();
    const auto digits = [&]() {
        const size_t start = at;
        while (at < n && std::isdigit(static_cast<unsigned char>(field[at])))
            ++at;
        return at - start;
    };
    if (at < n && (field[at] == '+' || field[at] == '-'))
        ++at;
    size_t count = digits();
    if (at < n && field[at] == '.') {
        ++at;
        count += digits();
    }
    if (count == 0)
        return false;
    std::string mantissa = field.substr(0, at);
    long exponent = 0;
    bool exponent_given = false;

    if (at < n && (field[at] == 'e' || field[at] == 'E')) {
        size_t next = at + 1;
        if (next < n && (field[next] == '+' || field[next] == '-'))
            ++next;
        if (next < n && std::isdigit(static_cast<unsigned char>(field[next]))) {
            const size_t start = at + 1;
            at = next;
            digits();
            exponent = std::strtol(field.substr(start, at - start).c_str(), nullptr, 10);
            exponent_given = true;
        }
    }
    if (!exponent_given && at < n) {
        static const std::string scales = "TGMkmunpf";
        static const int powers[] = {12, 9, 6, 3, -3, -6, -9, -12, -15};
        const size_t scale = scales.find(field[at]);
        if (scale != std::string::npos) {
            exponent = powers[scale];
            ++at;
        }
    }
    for (; at < n; ++at)
        if (!std::isalpha(static_cast<unsigned char>(field[at])))
            return false;

    value = std::strtod((mantissa + "e" + std::to_string(exponent)).c_str(), nullptr);
    return std::isfinite(value);
}

enum class Section { none, text, skip, single, component, package, pin, model, iv, ramp, waveform, end };

class Reader {
public:
    Reader(const std::string& text, const std::string& source) : text_(text), source_(source) {}

    File read()
    {
        std::istringstream in(text_);
        std::string raw;
        while (std::getline(in, raw)) {
            ++line_;
            const size_t bar = raw.find('|');
            const std::string line = trim(bar == std::string::npos ? raw : raw.substr(0, bar));
            if (!raw.empty() && raw[0] == '[') {
                close_section();
                keyword(raw);
                continue;
            }
            if (line.empty()) {
                if (section_ == Section::text && trim(raw).empty())
                    text_lines_.push_back("");
                continue;
            }
            content(line);
        }
        if (section_ != Section::end)
            fail(0, "the file ends without [End]" +
                        (keyword_line_ ? ", inside [" + keyword_name_ + "] from line " + std::to_string(keyword_line_)
                                       : std::string()));
        finish();
        return file_;
    }

private:
    const std::string& text_;
    std::string source_;
    File file_;
    long line_ = 0;
    Section section_ = Section::none;
    std::string keyword_name_;   // as written, for messages
    long keyword_line_ = 0;
    bool seen_version_ = false, seen_file_name_ = false;
    bool in_component_ = false;   // after [Component], before the next [Model]
    std::vector<long> model_lines_;
    std::set<std::string> model_keywords_;   // I-V tables and [Ramp] of the current model
    bool ramp_rise_ = false, ramp_fall_ = false;
    std::set<std::string> package_seen_;
    std::set<std::string> waveform_seen_;
    size_t pin_columns_ = 3;
    std::vector<long> pin_lines_;            // where each pin was read, for messages
    std::vector<std::string> text_lines_;    // of the open [Notes] or [Source]

    [[noreturn]] void fail(long line, const std::string& cause) const
    {
        throw InputError(at_line(source_, line) + cause);
    }

    [[noreturn]] void fail(const std::string& cause) const { fail(line_, cause); }

    Model& model() { return file_.models.back(); }
    Component& component() { return file_.components.back(); }

    double number(const std::string& field, const std::string& what)
    {
        double value = 0;
        if (is_na(field))
            fail(what + " is NA, which it may not be");
        if (!parse_number(field, value))
            fail("'" + field + "' is not a number (" + what + ")");
        return value;
    }

    double number_or_na(const std::string& field, const std::string& what)
    {
        return is_na(field) ? kAbsent : number(field, what);
    }

    Triple triple(const std::vector<std::string>& fields, size_t first, const std::string& what)
    {
        if (fields.size() != first + 3)
            fail(what + " needs typ, min and max columns, found " + std::to_string(fields.size() - first));
        if (is_na(fields[first]))
            fail("NA in the typ column of " + what);
        return {number(fields[first], what + " typ"), number_or_na(fields[first + 1], what + " min"),
                number_or_na(fields[first + 2], what + " max")};
    }

    // "Name value" or "Name = value"
    static std::pair<std::string, std::string> parameter(const std::string& line)
    {
        size_t end = 0;
        while (end < line.size() && !std::isspace(static_cast<unsigned char>(line[end])) && line[end] != '=')
            ++end;
        std::string rest = trim(line.substr(end));
        if (!rest.empty() && rest[0] == '=')
            rest = trim(rest.substr(1));
        return {line.substr(0, end), rest};
    }

    double single(const std::string& value, const std::string& what)
    {
        const std::vector<std::string> fields = fields_of(value);
        if (fields.size() != 1)
            fail(what + " needs one value, found " + std::to_string(fields.size()));
        return number(fields[0], what);
    }

    // KEYWORDS
    void keyword(const std::string& raw)
    {
        const size_t bar = raw.find('|');
        const size_t close = raw.find(']');
        if (close == std::string::npos || close > bar)
            fail("keyword '" + trim(raw.substr(0, bar)) + "' has no closing ']'");
        keyword_name_ = raw.substr(1, close - 1);
        keyword_line_ = line_;
        std::string name = lower(trim(keyword_name_));
        for (char& c : name)
            if (c == '_')
                c = ' ';
        // The argument of [Comment Char] holds the comment character itself
        std::string argument = raw.substr(close + 1);
        if (name != "comment char")
            argument = argument.substr(0, argument.find('|'));
        argument = trim(argument);

        if (section_ == Section::end)
            fail("[" + keyword_name_ + "] after [End]");
        if (!seen_version_ && name != "ibis ver")
            fail("the file must start with [IBIS Ver], found [" + keyword_name_ + "]");
        dispatch(name, argument);
    }

    void dispatch(const std::string& name, const std::string& argument)
    {
        const auto need_argument = [&]() {
            if (argument.empty())
                fail("[" + keyword_name_ + "] has no value");
        };
        section_ = Section::single;

        // HEADER
        if (name == "ibis ver") {
            need_argument();
            if (seen_version_)
                fail("a second [IBIS Ver]");
            seen_version_ = true;
            file_.ibis_version = argument;
        } else if (name == "file name") {
            need_argument();
            seen_file_name_ = true;
            file_.file_name = argument;
        } else if (name == "file rev") {
            need_argument();
            file_.file_rev = argument;
        } else if (name == "date") {
            file_.date = argument;
        } else if (name == "source" || name == "notes" || name == "disclaimer" || name == "copyright") {
            section_ = Section::text;
            text_lines_.clear();
            if (!argument.empty())
                text_lines_.push_back(argument);
        } else if (name == "comment char") {
            if (argument != "|_char")
                fail("[Comment Char] " + argument + " is not read by ixems, only |_char");
        } else if (name == "end") {
            if (!argument.empty())
                fail("text after [End] on its line");
            section_ = Section::end;

        // COMPONENT
        } else if (name == "component") {
            need_argument();
            file_.components.push_back({});
            component().name = argument;
            in_component_ = true;
            section_ = Section::component;
        } else if (name == "manufacturer" || name == "package" || name == "pin") {
            if (!in_component_)
                fail("[" + keyword_name_ + "] outside a [Component]");
            if (name == "manufacturer") {
                component().manufacturer = argument;
                section_ = Section::component;
            } else if (name == "package") {
                package_seen_.clear();
                section_ = Section::package;
            } else {
                pin_header(argument);
                section_ = Section::pin;
            }

        // MODEL
        } else if (name == "model") {
            need_argument();
            if (fields_of(argument).size() != 1)
                fail("[Model] name '" + argument + "' holds a space");
            file_.models.push_back({});
            model().name = argument;
            model().model_type.clear();
            model().polarity.clear();
            model().enable.clear();
            model_lines_.push_back(line_);
            model_keywords_.clear();
            in_component_ = false;
            section_ = Section::model;
        } else if (name == "temperature range" || name == "voltage range") {
            need_model();
            const Triple values = triple(fields_of(argument), 0, "[" + keyword_name_ + "]");
            (name == "voltage range" ? model().voltage_range : model().temperature_range) = values;
            section_ = Section::model;
        } else if (name == "pulldown" || name == "pullup" || name == "gnd clamp" || name == "power clamp") {
            need_model();
            once(name);
            static const std::pair<const char*, const char*> spelled[] = {
                {"pulldown", "Pulldown"}, {"pullup", "Pullup"}, {"gnd clamp", "GND Clamp"},
                {"power clamp", "POWER Clamp"}};
            IvTable table;
            for (const auto& [key, written] : spelled)
                if (name == key)
                    table.keyword = written;
            model().iv.push_back(table);
            section_ = Section::iv;
        } else if (name == "ramp") {
            need_model();
            once(name);
            ramp_rise_ = ramp_fall_ = false;
            section_ = Section::ramp;
        } else if (name == "rising waveform" || name == "falling waveform") {
            need_model();
            Waveform waveform;
            waveform.keyword = name == "rising waveform" ? "Rising Waveform" : "Falling Waveform";
            waveform.v_fixture = {kAbsent, kAbsent, kAbsent};
            model().waveforms.push_back(waveform);
            waveform_seen_.clear();
            section_ = Section::waveform;
        } else {
            section_ = Section::skip;
        }
    }

    void need_model()
    {
        if (file_.models.empty())
            fail("[" + keyword_name_ + "] outside a [Model]");
    }

    void once(const std::string& name)
    {
        if (!model_keywords_.insert(name).second)
            fail("a second [" + keyword_name_ + "] in [Model] " + model().name);
    }

    void pin_header(const std::string& argument)
    {
        const std::vector<std::string> fields = fields_of(lower(argument));
        const std::vector<std::string> full{"signal_name", "model_name", "r_pin", "l_pin", "c_pin"};
        if ((fields.size() != 2 && fields.size() != 5) || !std::equal(fields.begin(), fields.end(), full.begin()))
            fail("[Pin] header must be 'signal_name model_name' with R_pin L_pin C_pin or none of them");
        pin_columns_ = fields.size() + 1;
    }

    // CONTENT
    void content(const std::string& line)
    {
        switch (section_) {
        case Section::none:
            fail("text before the first keyword");
        case Section::text:
            text_lines_.push_back(line);
            return;
        case Section::skip:
            return;
        case Section::single:
        case Section::component:
            fail("unexpected line after [" + keyword_name_ + "]: " + line);
        case Section::end:
            fail("text after [End]");
        case Section::package:
            package_line(line);
            return;
        case Section::pin:
            pin_line(line);
            return;
        case Section::model:
            model_line(line);
            return;
        case Section::iv:
            iv_line(line);
            return;
        case Section::ramp:
            ramp_line(line);
            return;
        case Section::waveform:
            waveform_line(line);
            return;
        }
    }

    void package_line(const std::string& line)
    {
        const std::vector<std::string> fields = fields_of(line);
        const std::string name = fields[0];
        Triple* target = name == "R_pkg" ? &component().r_pkg
                         : name == "L_pkg" ? &component().l_pkg
                         : name == "C_pkg" ? &component().c_pkg
                                           : nullptr;
        if (!target)
            fail("[Package] line '" + line + "' is not R_pkg, L_pkg or C_pkg");
        if (!package_seen_.insert(name).second)
            fail("a second " + name);
        *target = triple(fields, 1, name);
    }

    void pin_line(const std::string& line)
    {
        const std::vector<std::string> fields = fields_of(line);
        if (fields.size() != pin_columns_)
            fail("pin line '" + line + "' has " + std::to_string(fields.size()) + " columns, the [Pin] header " +
                 std::to_string(pin_columns_));
        for (size_t i = 3; i < fields.size(); ++i)
            if (!is_na(fields[i])) {
                double ignored = 0;
                if (!parse_number(fields[i], ignored))
                    fail("'" + fields[i] + "' is not a number (pin " + fields[0] + ")");
                fail("pin " + fields[0] + " has its own R_pin, L_pin or C_pin, which ixems does not read");
            }
        component().pins.push_back({fields[0], fields[1], fields[2]});
        pin_lines_.push_back(line_);
    }

    void model_line(const std::string& line)
    {
        const auto [name, value] = parameter(line);
        Model& m = model();
        if (value.empty())
            fail("[Model] " + m.name + ": '" + name + "' has no value");
        const auto word = [&]() {
            const std::vector<std::string> fields = fields_of(value);
            if (fields.size() != 1)
                fail(name + " needs one word, found '" + value + "'");
            return fields[0];
        };
        if (name == "Model_type")
            m.model_type = word();
        else if (name == "Polarity")
            m.polarity = word();
        else if (name == "Enable")
            m.enable = word();
        else if (name == "Vinl")
            m.vinl = single(value, name);
        else if (name == "Vinh")
            m.vinh = single(value, name);
        else if (name == "Vmeas")
            m.vmeas = single(value, name);
        else if (name == "Cref")
            m.cref = single(value, name);
        else if (name == "Rref")
            m.rref = single(value, name);
        else if (name == "Vref")
            m.vref = single(value, name);
        else if (name == "C_comp")
            m.c_comp = triple(fields_of(value), 0, "C_comp");
        else
            fail("[Model] " + m.name + ": '" + name + "' is not a parameter that ixems reads");
    }

    void table_row(const std::string& line, std::vector<double>& x, std::vector<Triple>& y, const char* x_name)
    {
        const std::vector<std::string> fields = fields_of(line);
        const std::string where = "[" + keyword_name_ + "] row";
        if (fields.size() != 4)
            fail(where + " '" + line + "' has " + std::to_string(fields.size()) + " columns, not 4 (" + x_name +
                 ", typ, min, max)");
        if (x.size() == kMaxRows)
            fail("[" + keyword_name_ + "] has more than " + std::to_string(kMaxRows) + " rows");
        x.push_back(number(fields[0], std::string(x_name) + " of " + where));
        y.push_back(triple(fields, 1, where));
    }

    void iv_line(const std::string& line)
    {
        IvTable& table = model().iv.back();
        table_row(line, table.voltage, table.current, "voltage");
    }

    void ramp_line(const std::string& line)
    {
        const auto [name, value] = parameter(line);
        Ramp& ramp = model().ramp;
        if (name == "R_load") {
            ramp.r_load = single(value, name);
            return;
        }
        if (name != "dV/dt_r" && name != "dV/dt_f")
            fail("[Ramp] line '" + line + "' is not dV/dt_r, dV/dt_f or R_load");
        bool& seen = name == "dV/dt_r" ? ramp_rise_ : ramp_fall_;
        if (seen)
            fail("a second " + name);
        seen = true;
        const std::vector<std::string> fields = fields_of(value);
        if (fields.size() != 3)
            fail(name + " needs typ, min and max columns, found " + std::to_string(fields.size()));
        Triple& dv = name == "dV/dt_r" ? ramp.dv_rise : ramp.dv_fall;
        Triple& dt = name == "dV/dt_r" ? ramp.dt_rise : ramp.dt_fall;
        for (int c = typ; c <= max; ++c) {
            const std::string what = name + " " + column_name(Column(c));
            if (is_na(fields[c])) {
                if (c == typ)
                    fail("NA in the typ column of " + name);
                dv[c] = dt[c] = kAbsent;
                continue;
            }
            const size_t slash = fields[c].find('/');
            if (slash == std::string::npos)
                fail(what + " '" + fields[c] + "' is not a ratio dV/dt");
            dv[c] = number(fields[c].substr(0, slash), what + " dV");
            dt[c] = number(fields[c].substr(slash + 1), what + " dt");
        }
    }

    void waveform_line(const std::string& line)
    {
        Waveform& waveform = model().waveforms.back();
        // Subparameters come before the rows, so after the first row every line is a row
        if (!waveform.time.empty() || !std::isalpha(static_cast<unsigned char>(line[0]))) {
            table_row(line, waveform.time, waveform.voltage, "time");
            return;
        }
        const auto [name, value] = parameter(line);
        if (!waveform_seen_.insert(name).second)
            fail("a second " + name);
        if (name == "R_fixture")
            waveform.r_fixture = single(value, name);
        else if (name == "V_fixture")
            waveform.v_fixture[typ] = single(value, name);
        else if (name == "V_fixture_min")
            waveform.v_fixture[min] = single(value, name);
        else if (name == "V_fixture_max")
            waveform.v_fixture[max] = single(value, name);
        else if (name == "L_fixture" || name == "C_fixture" || name == "R_dut" || name == "L_dut" ||
                 name == "C_dut") {
            if (single(value, name) != 0)
                fail(name + " other than 0 is not read by ixems");
        } else
            fail("[" + keyword_name_ + "]: '" + name + "' is not a subparameter that ixems reads");
    }

    // SECTION ENDS
    void close_section()
    {
        switch (section_) {
        case Section::text: {
            while (!text_lines_.empty() && text_lines_.back().empty())
                text_lines_.pop_back();
            while (!text_lines_.empty() && text_lines_.front().empty())
                text_lines_.erase(text_lines_.begin());
            const std::string name = lower(trim(keyword_name_));
            if (name == "notes") {
                file_.notes = text_lines_;
            } else if (name == "source") {
                file_.source.clear();
                for (const std::string& line : text_lines_)
                    file_.source += (file_.source.empty() ? "" : " ") + line;
            }
            break;
        }
        case Section::iv:
            if (model().iv.back().voltage.size() < 2)
                fail(keyword_line_, "[" + keyword_name_ + "] has fewer than 2 rows");
            break;
        case Section::ramp:
            if (!ramp_rise_ || !ramp_fall_)
                fail(keyword_line_, "[Ramp] needs both dV/dt_r and dV/dt_f");
            break;
        case Section::waveform: {
            const Waveform& waveform = model().waveforms.back();
            if (!waveform_seen_.count("R_fixture") || !waveform_seen_.count("V_fixture"))
                fail(keyword_line_, "[" + keyword_name_ + "] needs R_fixture and V_fixture");
            if (waveform.time.size() < 2)
                fail(keyword_line_, "[" + keyword_name_ + "] has fewer than 2 rows");
            break;
        }
        default:
            break;
        }
        if (section_ == Section::package && package_seen_.size() != 3)
            fail(keyword_line_, "[Package] needs R_pkg, L_pkg and C_pkg");
    }

    // WHOLE FILE
    void finish()
    {
        if (!seen_version_)
            fail(0, "no [IBIS Ver]");
        if (!seen_file_name_)
            fail(0, "no [File Name]");
        if (file_.components.empty())
            fail(0, "no [Component]");
        if (file_.models.empty())
            fail(0, "no [Model]");

        std::set<std::string> names;
        for (size_t i = 0; i < file_.models.size(); ++i) {
            const Model& m = file_.models[i];
            if (!names.insert(m.name).second)
                fail(model_lines_[i], "a second [Model] " + m.name);
            if (m.model_type.empty())
                fail(model_lines_[i], "[Model] " + m.name + " has no Model_type");
            if (m.iv.empty())
                fail(model_lines_[i], "[Model] " + m.name + " has no I-V table");
        }
        size_t pin = 0;
        for (const Component& c : file_.components) {
            if (c.pins.empty())
                fail(0, "[Component] " + c.name + " has no [Pin] list");
            for (const Pin& p : c.pins) {
                const long line = pin_lines_[pin++];
                if (p.model != "POWER" && p.model != "GND" && p.model != "NC" && !names.count(p.model))
                    fail(line, "pin " + p.name + " names model " + p.model + ", which the file does not define");
            }
        }
        file_.typ_only = typ_only();
    }

    bool typ_only() const
    {
        const auto absent = [](const Triple& values) { return std::isnan(values[min]) && std::isnan(values[max]); };
        for (const Component& c : file_.components)
            if (!absent(c.r_pkg) || !absent(c.l_pkg) || !absent(c.c_pkg))
                return false;
        for (const Model& m : file_.models) {
            if (!absent(m.c_comp) || !absent(m.voltage_range) || !absent(m.temperature_range))
                return false;
            if (!absent(m.ramp.dv_rise) || !absent(m.ramp.dv_fall))
                return false;
            for (const IvTable& table : m.iv)
                for (const Triple& row : table.current)
                    if (!absent(row))
                        return false;
            for (const Waveform& waveform : m.waveforms) {
                if (!absent(waveform.v_fixture))
                    return false;
                for (const Triple& row : waveform.voltage)
                    if (!absent(row))
                        return false;
            }
        }
        return true;
    }
};

}  // namespace

File read_ibs_text(const std::string& text, const std::string& source)
{
    return Reader(text, source).read();
}

// JSON

namespace {

nlohmann::json value(double number)
{
    return std::isnan(number) ? nlohmann::json(nullptr) : nlohmann::json(number);
}

nlohmann::json values(const Triple& triple)
{
    return nlohmann::json::array({value(triple[typ]), value(triple[min]), value(triple[max])});
}

nlohmann::json rows(const std::vector<double>& x, const std::vector<Triple>& y)
{
    nlohmann::json out = nlohmann::json::array();
    for (size_t i = 0; i < x.size() && i < y.size(); ++i)
        out.push_back({value(x[i]), value(y[i][typ]), value(y[i][min]), value(y[i][max])});
    return out;
}

}  // namespace

nlohmann::json to_json(const File& file)
{
    nlohmann::json out = {{"ibis_version", file.ibis_version}, {"file_name", file.file_name},
                          {"file_rev", file.file_rev},         {"date", file.date},
                          {"source", file.source},             {"notes", file.notes},
                          {"typ_only", file.typ_only}};
    out["components"] = nlohmann::json::array();
    for (const Component& component : file.components) {
        nlohmann::json pins = nlohmann::json::array();
        for (const Pin& pin : component.pins)
            pins.push_back({{"name", pin.name}, {"signal", pin.signal}, {"model", pin.model}});
        out["components"].push_back({{"name", component.name},
                                     {"manufacturer", component.manufacturer},
                                     {"r_pkg", values(component.r_pkg)},
                                     {"l_pkg", values(component.l_pkg)},
                                     {"c_pkg", values(component.c_pkg)},
                                     {"pins", pins}});
    }

    out["models"] = nlohmann::json::array();
    for (const Model& model : file.models) {
        nlohmann::json iv = nlohmann::json::array();
        for (const IvTable& table : model.iv)
            iv.push_back({{"keyword", table.keyword}, {"rows", rows(table.voltage, table.current)}});
        nlohmann::json waveforms = nlohmann::json::array();
        for (const Waveform& waveform : model.waveforms)
            waveforms.push_back({{"keyword", waveform.keyword},
                                 {"r_fixture", value(waveform.r_fixture)},
                                 {"v_fixture", values(waveform.v_fixture)},
                                 {"rows", rows(waveform.time, waveform.voltage)}});
        const Ramp& ramp = model.ramp;
        out["models"].push_back({{"name", model.name},
                                 {"model_type", model.model_type},
                                 {"polarity", model.polarity},
                                 {"enable", model.enable},
                                 {"vinl", value(model.vinl)},
                                 {"vinh", value(model.vinh)},
                                 {"vmeas", value(model.vmeas)},
                                 {"cref", value(model.cref)},
                                 {"rref", value(model.rref)},
                                 {"vref", value(model.vref)},
                                 {"c_comp", values(model.c_comp)},
                                 {"voltage_range", values(model.voltage_range)},
                                 {"temperature_range", values(model.temperature_range)},
                                 {"iv", iv},
                                 {"ramp",
                                  {{"dv_rise", values(ramp.dv_rise)},
                                   {"dt_rise", values(ramp.dt_rise)},
                                   {"dv_fall", values(ramp.dv_fall)},
                                   {"dt_fall", values(ramp.dt_fall)},
                                   {"r_load", value(ramp.r_load)}}},
                                 {"waveforms", waveforms}});
    }
    return out;
}

File read_ibs(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw InputError(path + ": cannot open the IBIS file");
    std::ostringstream text;
    text << in.rdbuf();
    return read_ibs_text(text.str(), path);
}

}  // namespace ixems::ibis
