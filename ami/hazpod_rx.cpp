// Hazpod receiver AMI model

#include <algorithm>
#include <array>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#define AMI_EXPORT extern "C" __attribute__((visibility("default")))

namespace {

constexpr int PATHS = 4;
constexpr int NO_PATH = -1;

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// parameter string

struct Token {
    enum Kind { OPEN, CLOSE, ATOM, QUOTED } kind;
    std::string text;
};

std::vector<Token> tokenize(const std::string &text) {
    std::vector<Token> tokens;
    size_t index = 0;
    while (index < text.size()) {
        char symbol = text[index];
        if (std::isspace(static_cast<unsigned char>(symbol))) {
            ++index;
        } else if (symbol == '(') {
            tokens.push_back({Token::OPEN, "("});
            ++index;
        } else if (symbol == ')') {
            tokens.push_back({Token::CLOSE, ")"});
            ++index;
        } else if (symbol == '"') {
            size_t end = text.find('"', index + 1);
            if (end == std::string::npos)
                throw Failure("parameter string: unterminated quoted string");
            tokens.push_back({Token::QUOTED, text.substr(index + 1, end - index - 1)});
            index = end + 1;
        } else {
            size_t end = index;
            while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end])) && text[end] != '('
                   && text[end] != ')' && text[end] != '"')
                ++end;
            tokens.push_back({Token::ATOM, text.substr(index, end - index)});
            index = end;
        }
    }
    return tokens;
}

struct Leaf {
    std::vector<Token> values;
};

// The tree is (root (name value ...) ...); every parameter of this model is a leaf of the root.
std::map<std::string, Leaf> parse_parameters(const char *text, std::string &root) {
    if (text == nullptr)
        throw Failure("no parameter string");
    std::vector<Token> tokens = tokenize(text);
    size_t index = 0;
    auto expect = [&](Token::Kind kind, const char *what) -> const Token & {
        if (index >= tokens.size() || tokens[index].kind != kind)
            throw Failure(std::string("parameter string: expected ") + what);
        return tokens[index++];
    };

    expect(Token::OPEN, "'(' at the start");
    root = expect(Token::ATOM, "the root name").text;
    std::map<std::string, Leaf> leaves;
    while (index < tokens.size() && tokens[index].kind == Token::OPEN) {
        ++index;
        std::string name = expect(Token::ATOM, "a parameter name").text;
        Leaf leaf;
        while (index < tokens.size() && (tokens[index].kind == Token::ATOM || tokens[index].kind == Token::QUOTED))
            leaf.values.push_back(tokens[index++]);
        if (index < tokens.size() && tokens[index].kind == Token::OPEN)
            throw Failure(name + ": a branch where a value was expected");
        expect(Token::CLOSE, ("')' after " + name).c_str());
        if (leaves.count(name))
            throw Failure(name + ": given twice");
        leaves[name] = leaf;
    }
    expect(Token::CLOSE, "')' at the end of the root");
    if (index != tokens.size())
        throw Failure("parameter string: text after the root");
    return leaves;
}

class Parameters {
  public:
    explicit Parameters(std::map<std::string, Leaf> leaves) : leaves_(std::move(leaves)) {}

    std::vector<double> numbers(const std::string &name, size_t least) {
        const Leaf &leaf = take(name);
        std::vector<double> values;
        for (const Token &token : leaf.values) {
            if (token.kind != Token::ATOM)
                throw Failure(name + ": \"" + token.text + "\" is not a number");
            const char *start = token.text.c_str();
            char *end = nullptr;
            errno = 0;
            double value = std::strtod(start, &end);
            if (end == start || *end != '\0' || errno == ERANGE || !std::isfinite(value))
                throw Failure(name + ": " + token.text + " is not a finite number");
            values.push_back(value);
        }
        if (values.size() < least)
            throw Failure(name + ": " + std::to_string(values.size()) + " values, at least " + std::to_string(least)
                          + " needed");
        return values;
    }

    double number(const std::string &name) {
        std::vector<double> values = numbers(name, 1);
        if (values.size() != 1)
            throw Failure(name + ": " + std::to_string(values.size()) + " values where one was expected");
        return values[0];
    }

    std::string text(const std::string &name) {
        const Leaf &leaf = take(name);
        if (leaf.values.size() != 1)
            throw Failure(name + ": one value expected");
        return leaf.values[0].text;
    }

    void require_all_used() const {
        for (const auto &[name, leaf] : leaves_)
            if (!used_.count(name))
                throw Failure("unknown parameter " + name);
    }

  private:
    const Leaf &take(const std::string &name) {
        auto found = leaves_.find(name);
        if (found == leaves_.end())
            throw Failure("missing parameter " + name);
        used_[name] = true;
        return found->second;
    }

    std::map<std::string, Leaf> leaves_;
    std::map<std::string, bool> used_;
};

// preamp and slicer

double interpolate(const std::vector<double> &x, const std::vector<double> &y, double at) {
    if (at <= x.front())
        return y.front();
    if (at >= x.back())
        return y.back();
    size_t upper = std::upper_bound(x.begin(), x.end(), at) - x.begin();
    double weight = (at - x[upper - 1]) / (x[upper] - x[upper - 1]);
    return y[upper - 1] + weight * (y[upper] - y[upper - 1]);
}

struct Transfer {
    std::vector<double> input_v;
    std::vector<double> reference_v;
    std::vector<std::vector<double>> output_v;

    // Blend the two measured rows nearest the threshold, clamped at the ends of the table.
    std::vector<double> at(double reference) const {
        if (reference_v.size() == 1)
            return output_v[0];
        size_t upper = std::lower_bound(reference_v.begin(), reference_v.end(), reference) - reference_v.begin();
        upper = std::clamp<size_t>(upper, 1, reference_v.size() - 1);
        double weight = (reference - reference_v[upper - 1]) / (reference_v[upper] - reference_v[upper - 1]);
        weight = std::clamp(weight, 0.0, 1.0);
        std::vector<double> row(input_v.size());
        for (size_t index = 0; index < row.size(); ++index)
            row[index] = (1 - weight) * output_v[upper - 1][index] + weight * output_v[upper][index];
        return row;
    }
};

// One preamp against one threshold: static transfer and one pole, its history kept for the delay and aperture.
class Chain {
  public:
    Chain(const Transfer &transfer, double reference, double alpha, size_t history)
        : input_v_(transfer.input_v), output_v_(transfer.at(reference)), reference_(reference), alpha_(alpha),
          history_(history) {}

    void push(double pad_v) {
        double static_v = interpolate(input_v_, output_v_, pad_v - reference_);

        // start settled on the first sample
        state_ = count_ == 0 ? static_v : state_ + alpha_ * (static_v - state_);
        if (count_ == 0)
            first_ = state_;
        history_[count_ % history_.size()] = state_;
        ++count_;
    }

    // Samples before the first repeat the first one.
    double at(long long index) const {
        if (index < 0)
            return first_;
        return history_[index % history_.size()];
    }

    // A whole position reads no further, because the next sample may not have arrived.
    double between(double position) const {
        long long whole = static_cast<long long>(std::floor(position));
        double fraction = position - whole;
        if (fraction == 0)
            return at(whole);
        return at(whole) + fraction * (at(whole + 1) - at(whole));
    }

  private:
    std::vector<double> input_v_, output_v_;
    double reference_, alpha_;
    std::vector<double> history_;
    double state_ = 0, first_ = 0;
    long long count_ = 0;
};

struct Settings {
    Transfer transfer;
    double tau_s, delay_s;
    std::array<double, PATHS> threshold_v;
    double offset_v, aperture_s, instant_s, clock_edge_s;
    double dc_offset_v;
    bool trained;
    int output_path;
};

Settings read_settings(Parameters &parameters, double bit_time) {
    Settings settings;
    Transfer &transfer = settings.transfer;

    // transfer table, one row an input with its output at every reference
    transfer.reference_v = parameters.numbers("Transfer_Reference", 1);
    for (size_t index = 1; index < transfer.reference_v.size(); ++index)
        if (transfer.reference_v[index] <= transfer.reference_v[index - 1])
            throw Failure("Transfer_Reference: must increase");
    size_t columns = transfer.reference_v.size() + 1;
    std::vector<double> table = parameters.numbers("Transfer", 2 * columns);
    if (table.size() % columns != 0)
        throw Failure("Transfer: " + std::to_string(table.size()) + " values do not fill rows of "
                      + std::to_string(columns));
    transfer.output_v.assign(transfer.reference_v.size(), {});
    for (size_t row = 0; row < table.size() / columns; ++row) {
        transfer.input_v.push_back(table[row * columns]);
        for (size_t column = 1; column < columns; ++column)
            transfer.output_v[column - 1].push_back(table[row * columns + column]);
    }
    for (size_t index = 1; index < transfer.input_v.size(); ++index)
        if (transfer.input_v[index] <= transfer.input_v[index - 1])
            throw Failure("Transfer: the input column must increase");
    if (!(transfer.input_v.front() < 0 && transfer.input_v.back() > 0))
        throw Failure("Transfer: the input column must span 0 V");

    // pole and delay
    settings.tau_s = parameters.number("Preamp_Time_Constant");
    if (!(settings.tau_s > 0))
        throw Failure("Preamp_Time_Constant: must be positive");
    settings.delay_s = parameters.number("Preamp_Delay");
    // A stream cannot look ahead, so a preamp that leads its input has no causal form.
    if (settings.delay_s < 0)
        throw Failure("Preamp_Delay: must not be negative");

    // thresholds in path order
    const char *names[PATHS] = {"Threshold_Even_High", "Threshold_Even_Low", "Threshold_Odd_High",
                                "Threshold_Odd_Low"};
    for (int path = 0; path < PATHS; ++path)
        settings.threshold_v[path] = parameters.number(names[path]);

    // slicer and latch clock
    settings.offset_v = parameters.number("Slicer_Offset");
    settings.aperture_s = parameters.number("Slicer_Aperture");
    if (settings.aperture_s < 0)
        throw Failure("Slicer_Aperture: must not be negative");
    settings.instant_s = parameters.number("Slicer_Instant");
    settings.clock_edge_s = parameters.number("Clock_Edge");
    if (std::fabs(settings.clock_edge_s) > 1e6 * bit_time)
        throw Failure("Clock_Edge: more than a million UI from the first sample");

    // level removed from the waveform by the channel tool
    settings.dc_offset_v = parameters.number("DC_Offset");

    // training in AMI_Init, or the clock and thresholds as given
    std::string training = parameters.text("Training");
    if (training != "Impulse" && training != "Fixed")
        throw Failure("Training: \"" + training + "\" is neither Impulse nor Fixed");
    settings.trained = training == "Impulse";

    // waveform returned
    std::string output = parameters.text("Output");
    if (output == "Decision") {
        settings.output_path = NO_PATH;
    } else if (output.size() == 7 && output.compare(0, 6, "Preamp") == 0 && output[6] >= '0'
               && output[6] < '0' + PATHS) {
        settings.output_path = output[6] - '0';
    } else {
        throw Failure("Output: \"" + output + "\" is none of Decision, Preamp0, Preamp1, Preamp2, Preamp3");
    }

    parameters.require_all_used();
    return settings;
}

class Receiver {
  public:
    Receiver(const Settings &settings, double sample_interval, double bit_time)
        : settings_(settings), step_s_(sample_interval), ui_s_(bit_time) {
        alpha_ = 1 - std::exp(-step_s_ / settings.tau_s);
        delay_samples_ = settings.delay_s / step_s_;

        // aperture as a centred boxcar of whole samples, as the link model takes it
        width_ = std::max(1L, static_cast<long>(std::nearbyint(settings.aperture_s / step_s_)));
        start_ = width_ / 2;

        size_t history = 4 + width_ + static_cast<size_t>(std::ceil(delay_samples_));
        for (int path = 0; path < PATHS; ++path) {
            preamp_.emplace_back(settings.transfer, settings.threshold_v[path], alpha_, history);
            slicer_.emplace_back(settings.transfer, settings.threshold_v[path] + settings.offset_v, alpha_, history);
        }
        first_decision_ = (settings.clock_edge_s + settings.instant_s - settings.delay_s) / step_s_;
    }

    void process(double *wave, long size, double *clock_times) {
        long clocks = 0;
        for (long index = 0; index < size; ++index) {
            double pad_v = wave[index] + settings_.dc_offset_v;
            for (int path = 0; path < PATHS; ++path) {
                preamp_[path].push(pad_v);
                slicer_[path].push(pad_v);
            }

            // decide every bit whose aperture has ended
            while (last_needed(next_) <= count_) {
                double instant = settings_.clock_edge_s + settings_.instant_s + next_ * ui_s_;
                decide();
                if (clock_times != nullptr && instant - ui_s_ / 2 >= 0)
                    clock_times[clocks++] = instant - ui_s_ / 2;
            }

            // delayed output of one preamp, or of the path the pending decision will use
            const Chain &chain = settings_.output_path == NO_PATH ? slicer_[pending_path()] : preamp_[settings_.output_path];
            wave[index] = chain.between(count_ - delay_samples_);
            ++count_;
        }
        if (clock_times != nullptr)
            clock_times[clocks] = -1;
    }

    std::string take_decisions() {
        std::string taken;
        taken.swap(decisions_);
        return taken;
    }

  private:
    // rckb decisions (the even ones) use paths 2 and 3, rck decisions paths 0 and 1.
    int pending_path() const { return (next_ % 2 ? 0 : 2) + (last_ ? 0 : 1); }

    double position(long long decision) const { return first_decision_ + decision * (ui_s_ / step_s_); }

    long long last_needed(long long decision) const {
        long long whole = static_cast<long long>(std::floor(position(decision)));
        return width_ > 1 ? whole + width_ - start_ : whole + 1;
    }

    double averaged(const Chain &chain, long long index) const {
        if (width_ <= 1)
            return chain.at(index);
        double sum = 0;
        for (long offset = 0; offset < width_; ++offset)
            sum += chain.at(index - start_ + offset);
        return sum / width_;
    }

    void decide() {
        const Chain &chain = slicer_[pending_path()];
        double where = position(next_);
        long long whole = static_cast<long long>(std::floor(where));
        double fraction = where - whole;
        double low = averaged(chain, whole), high = averaged(chain, whole + 1);
        last_ = low + fraction * (high - low) > 0;
        decisions_ += last_ ? '1' : '0';
        ++next_;
    }

    Settings settings_;
    double step_s_, ui_s_, alpha_, delay_samples_, first_decision_;
    long width_, start_;
    std::vector<Chain> preamp_, slicer_;
    long long count_ = 0, next_ = 0;
    bool last_ = false;
    std::string decisions_;
};


// pole and delay of the statistical path

// Filter samples in place through a gain, the preamp's pole and its delay, starting from rest.
void filter(std::vector<double> &data, double gain, double alpha, double delay_samples) {
    long size = static_cast<long>(data.size());
    std::vector<double> smooth(size);
    double state = 0;
    for (long index = 0; index < size; ++index)
        smooth[index] = state += alpha * (gain * data[index] - state);
    for (long index = 0; index < size; ++index) {
        double position = index - delay_samples;
        long whole = static_cast<long>(std::floor(position));
        double fraction = position - whole;
        auto sample = [&](long at) { return at < 0 ? 0.0 : smooth[std::min(at, size - 1)]; };
        data[index] = sample(whole) + fraction * (sample(whole + 1) - sample(whole));
    }
}

// A pulse response is taken as 0 outside its record.
double sample_at(const std::vector<double> &data, double position) {
    long whole = static_cast<long>(std::floor(position));
    double fraction = position - whole;
    auto sample = [&](long at) { return at < 0 || at >= static_cast<long>(data.size()) ? 0.0 : data[at]; };
    return sample(whole) + fraction * (sample(whole + 1) - sample(whole));
}

struct Cursors {
    double position = 0, main_v = 0, post_v = 0, residual_v = 0;
};

// The largest sample at one phase is the main cursor, and the residual sums every other one but the first post-cursor.
Cursors cursors_at(const std::vector<double> &pulse, double phase, long samples_per_ui) {
    std::vector<double> values;
    for (double position = phase; position < pulse.size(); position += samples_per_ui)
        values.push_back(sample_at(pulse, position));
    Cursors found;
    found.position = phase;
    if (values.empty())
        return found;
    size_t main = std::max_element(values.begin(), values.end()) - values.begin();
    found.position = phase + main * samples_per_ui;
    found.main_v = values[main];
    found.post_v = main + 1 < values.size() ? values[main + 1] : 0.0;
    for (size_t index = 0; index < values.size(); ++index)
        if (index != main && index != main + 1)
            found.residual_v += std::fabs(values[index]);
    return found;
}

// Choose the phase as read training chooses its delay code: every threshold at the middle level, no DFE, and the
// centre of the widest window of phases whose worst case is decided right.
double trained_phase(const std::vector<double> &pulse, long samples_per_ui, double step_s) {
    std::vector<double> opening(samples_per_ui);
    for (long phase = 0; phase < samples_per_ui; ++phase) {
        Cursors cursors = cursors_at(pulse, phase, samples_per_ui);
        opening[phase] = cursors.main_v - std::fabs(cursors.post_v) - cursors.residual_v;
    }
    long failing = std::find_if(opening.begin(), opening.end(), [](double value) { return value <= 0; }) - opening.begin();

    // A channel open at every phase has no window edges, so its widest opening is taken.
    if (failing == samples_per_ui)
        return std::max_element(opening.begin(), opening.end()) - opening.begin();

    long best_start = 0, best_length = 0, start = 0, length = 0;
    for (long step = 1; step <= samples_per_ui; ++step) {
        long phase = (failing + step) % samples_per_ui;
        if (opening[phase] > 0) {
            if (length++ == 0)
                start = phase;
            if (length > best_length)
                best_start = start, best_length = length;
        } else {
            length = 0;
        }
    }
    if (4 * best_length < samples_per_ui)
        throw Failure("Training: the widest passing window at the middle level is "
                      + std::to_string(static_cast<long>(std::lround(best_length * step_s * 1e12)))
                      + " ps, under a quarter UI");
    return std::fmod(best_start + (best_length - 1) / 2.0, static_cast<double>(samples_per_ui));
}

struct Statistics {
    double cursor_s = 0, tap_v = 0, half_eye_v = 0, gain = 0;
};

// Train the clock and thresholds on the through response where asked, then find the DFE tap and the gain over the
// eye's inner levels for the statistical path.
Statistics train(Settings &settings, const double *impulse, long size, double step_s, double bit_time) {
    long samples_per_ui = std::lround(bit_time / step_s);
    double alpha = 1 - std::exp(-step_s / settings.tau_s);

    // pad pulse of one UI at 1 V, through the pole and the delay
    std::vector<double> pulse(size);
    double sum = 0;
    for (long index = 0; index < size; ++index) {
        sum += impulse[index] * step_s;
        if (index >= samples_per_ui)
            sum -= impulse[index - samples_per_ui] * step_s;
        pulse[index] = sum;
    }
    filter(pulse, 1.0, alpha, settings.delay_s / step_s);

    Statistics statistics;
    Cursors cursors;
    if (settings.trained) {
        cursors = cursors_at(pulse, trained_phase(pulse, samples_per_ui, step_s), samples_per_ui);

        // The symbols are +-0.5 V, so the levels after a one sit half the post-cursor above the middle.
        double middle = settings.dc_offset_v - settings.offset_v;
        settings.threshold_v = {middle + cursors.post_v / 2, middle - cursors.post_v / 2,
                                middle + cursors.post_v / 2, middle - cursors.post_v / 2};
        double edge = std::fmod(cursors.position * step_s - settings.instant_s, 2 * bit_time);
        settings.clock_edge_s = edge < 0 ? edge + 2 * bit_time : edge;
        statistics.tap_v = cursors.post_v;
    } else {
        double phase = std::fmod((settings.clock_edge_s + settings.instant_s) / step_s, samples_per_ui);
        cursors = cursors_at(pulse, phase < 0 ? phase + samples_per_ui : phase, samples_per_ui);
        statistics.tap_v = (settings.threshold_v[0] - settings.threshold_v[1] + settings.threshold_v[2]
                            - settings.threshold_v[3]) / 2;
    }
    statistics.cursor_s = cursors.position * step_s;
    statistics.half_eye_v = (cursors.main_v - cursors.residual_v) / 2;

    // chord of the transfer over the inner levels, at least one grid step either side of 0 V
    const Transfer &transfer = settings.transfer;
    double middle = 0;
    for (double threshold : settings.threshold_v)
        middle += threshold / PATHS;
    std::vector<double> row = transfer.at(middle);
    size_t upper = std::upper_bound(transfer.input_v.begin(), transfer.input_v.end(), 0.0) - transfer.input_v.begin();
    double grid = transfer.input_v[upper] - transfer.input_v[upper - 1];
    double span = std::min({std::max(statistics.half_eye_v, grid), -transfer.input_v.front(), transfer.input_v.back()});
    statistics.gain = (interpolate(transfer.input_v, row, span) - interpolate(transfer.input_v, row, -span)) / (2 * span);
    return statistics;
}

// Filter an impulse response in place through the gain, the pole and the delay, and take the DFE's feedback out of
// the through response as a step of one UI centred on the first post-cursor.
void filter_impulse(const Settings &settings, const Statistics &statistics, double *impulse, long size, double step_s,
                    double bit_time, bool through) {
    std::vector<double> data(impulse, impulse + size);
    filter(data, statistics.gain, 1 - std::exp(-step_s / settings.tau_s), settings.delay_s / step_s);
    long feedback = std::lround((statistics.cursor_s + bit_time / 2) / step_s);
    if (through && feedback >= 0 && feedback < size)
        data[feedback] -= statistics.gain * statistics.tap_v / step_s;
    std::copy(data.begin(), data.end(), impulse);
}

std::string format(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

struct Handle {
    std::string root = "hazpod_rx";
    std::string message;
    std::string parameters_out;
    Receiver *receiver = nullptr;

    ~Handle() { delete receiver; }
};

} // namespace

AMI_EXPORT long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval,
                         double bit_time, char *AMI_parameters_in, char **AMI_parameters_out,
                         void **AMI_memory_handle, char **msg) {
    if (AMI_memory_handle == nullptr) {
        if (msg != nullptr)
            *msg = const_cast<char *>("hazpod_rx: no place for the memory handle");
        return 0;
    }

    // The handle holds the message of a failure too, so the caller frees it with AMI_Close as usual.
    Handle *handle = new Handle;
    *AMI_memory_handle = handle;
    long status = 1;
    try {
        if (!(std::isfinite(sample_interval) && sample_interval > 0))
            throw Failure("sample_interval must be positive");
        if (!(std::isfinite(bit_time) && bit_time > 0))
            throw Failure("bit_time must be positive");
        if (bit_time < 2 * sample_interval)
            throw Failure("bit_time must span at least two samples");
        if (row_size < 0 || aggressors < 0 || (row_size > 0 && impulse_matrix == nullptr))
            throw Failure("no impulse response of the size given");

        std::string root;
        Parameters parameters(parse_parameters(AMI_parameters_in, root));
        handle->root = root;
        Settings settings = read_settings(parameters, bit_time);
        if (settings.trained && row_size == 0)
            throw Failure("Training: Impulse needs an impulse response");

        // train, then filter every column of the matrix
        std::string trained;
        if (row_size > 0) {
            Statistics statistics = train(settings, impulse_matrix, row_size, sample_interval, bit_time);
            for (long column = 0; column <= aggressors; ++column)
                filter_impulse(settings, statistics, impulse_matrix + column * row_size, row_size, sample_interval,
                               bit_time, column == 0);
            if (settings.trained)
                trained = " (Trained_Clock_Edge " + format(settings.clock_edge_s) + ") (Trained_Threshold_High "
                          + format(settings.threshold_v[0]) + ") (Trained_Threshold_Low "
                          + format(settings.threshold_v[1]) + ")";
            trained += " (DFE_Tap " + format(statistics.tap_v) + ") (Init_Gain " + format(statistics.gain)
                       + ") (Half_Eye " + format(statistics.half_eye_v) + ")";
        }
        handle->receiver = new Receiver(settings, sample_interval, bit_time);
        handle->parameters_out = "(" + root + trained + ")";
        handle->message = "hazpod_rx: ready";
    } catch (const std::exception &failure) {
        handle->message = std::string("hazpod_rx: ") + failure.what();
        status = 0;
    }
    if (status == 0)
        handle->parameters_out = "(" + handle->root + ")";
    if (AMI_parameters_out != nullptr)
        *AMI_parameters_out = &handle->parameters_out[0];
    if (msg != nullptr)
        *msg = &handle->message[0];
    return status;
}

AMI_EXPORT long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out,
                            void *AMI_memory_handle) {
    Handle *handle = static_cast<Handle *>(AMI_memory_handle);
    if (handle == nullptr || handle->receiver == nullptr || wave_size < 0 || (wave_size > 0 && wave == nullptr))
        return 0;
    try {
        handle->receiver->process(wave, wave_size, clock_times);
        handle->parameters_out = "(" + handle->root + " (Decisions \"" + handle->receiver->take_decisions() + "\"))";
    } catch (const std::exception &failure) {
        handle->message = std::string("hazpod_rx: ") + failure.what();
        return 0;
    }
    if (AMI_parameters_out != nullptr)
        *AMI_parameters_out = &handle->parameters_out[0];
    return 1;
}

AMI_EXPORT long AMI_Close(void *AMI_memory_handle) {
    delete static_cast<Handle *>(AMI_memory_handle);
    return 1;
}
