#include "char/logic.h"
#include "common/error.h"

#include <algorithm>
#include <cstdint>
#include <set>

namespace unripple {

int TruthTable::input_value(int row, size_t input) const
{
    return (row >> (inputs.size() - 1 - input)) & 1;
}

std::map<std::string, int> TruthTable::state(int row) const
{
    std::map<std::string, int> result;
    for (size_t k = 0; k < inputs.size(); ++k)
        result[inputs[k]] = input_value(row, k);
    return result;
}

int TruthTable::row_of(const std::map<std::string, int>& state) const
{
    int row = 0;
    for (const std::string& name : inputs) {
        auto found = state.find(name);
        if (found == state.end())
            throw Error("state has no value for input " + name);
        row = (row << 1) | (found->second ? 1 : 0);
    }
    return row;
}

namespace {

// bit k of value and care belongs to input n - 1 - k, as in the row number
struct Implicant {
    uint32_t value = 0;
    uint32_t care = 0;

    bool covers(uint32_t row) const { return (row & care) == value; }
    bool operator<(const Implicant& other) const
    {
        return care != other.care ? care < other.care : value < other.value;
    }
};

int literal_count(const Implicant& product)
{
    return __builtin_popcount(product.care);
}

// per input in order: 0 true, 1 complemented, 2 absent
std::vector<int> sort_key(const Implicant& product, int n)
{
    std::vector<int> key(n);
    for (int k = 0; k < n; ++k) {
        uint32_t bit = 1u << (n - 1 - k);
        key[k] = !(product.care & bit) ? 2 : (product.value & bit) ? 0 : 1;
    }
    return key;
}

std::vector<Implicant> prime_implicants(const std::vector<uint32_t>& minterms, int n)
{
    uint32_t all = (1u << n) - 1;
    std::set<Implicant> current;
    for (uint32_t row : minterms)
        current.insert({row, all});

    std::vector<Implicant> primes;
    while (!current.empty()) {
        std::set<Implicant> next;
        std::set<Implicant> merged;
        for (auto a = current.begin(); a != current.end(); ++a) {
            for (auto b = std::next(a); b != current.end(); ++b) {
                if (a->care != b->care)
                    continue;
                uint32_t difference = a->value ^ b->value;
                if (__builtin_popcount(difference) != 1)
                    continue;
                next.insert({a->value & ~difference, a->care & ~difference});
                merged.insert(*a);
                merged.insert(*b);
            }
        }
        for (const Implicant& implicant : current)
            if (!merged.count(implicant))
                primes.push_back(implicant);
        current.swap(next);
    }
    return primes;
}

struct Cover {
    std::vector<int> chosen;                 // indices into the prime list
    int literals = 0;
};

class CoverSearch {
public:
    CoverSearch(const std::vector<Implicant>& primes, const std::vector<uint32_t>& minterms, int n)
        : primes_(primes), minterms_(minterms), n_(n)
    {
        for (const Implicant& prime : primes_)
            keys_.push_back(sort_key(prime, n_));
        covering_.resize(minterms_.size());
        for (size_t m = 0; m < minterms_.size(); ++m)
            for (size_t p = 0; p < primes_.size(); ++p)
                if (primes_[p].covers(minterms_[m]))
                    covering_[m].push_back(int(p));
    }

    std::vector<int> run()
    {
        std::vector<int> count(minterms_.size(), 0);
        Cover partial;
        search(partial, count);
        return best_.chosen;
    }

private:
    void search(Cover& partial, std::vector<int>& count)
    {
        // branch on the uncovered minterm with the fewest candidate primes
        int pick = -1;
        for (size_t m = 0; m < minterms_.size(); ++m)
            if (count[m] == 0 && (pick < 0 || covering_[m].size() < covering_[pick].size()))
                pick = int(m);

        if (pick < 0) {
            consider(partial);
            return;
        }
        if (found_ && int(partial.chosen.size()) + 1 > int(best_.chosen.size()))
            return;

        for (int p : covering_[pick]) {
            int literals = literal_count(primes_[p]);
            if (found_ && int(partial.chosen.size()) + 1 == int(best_.chosen.size())
                && partial.literals + literals > best_.literals)
                continue;

            partial.chosen.push_back(p);
            partial.literals += literals;
            for (size_t m = 0; m < minterms_.size(); ++m)
                if (primes_[p].covers(minterms_[m]))
                    ++count[m];

            search(partial, count);

            for (size_t m = 0; m < minterms_.size(); ++m)
                if (primes_[p].covers(minterms_[m]))
                    --count[m];
            partial.literals -= literals;
            partial.chosen.pop_back();
        }
    }

    std::vector<std::vector<int>> ordered_keys(const std::vector<int>& chosen) const
    {
        std::vector<std::vector<int>> keys;
        for (int p : chosen)
            keys.push_back(keys_[p]);
        std::sort(keys.begin(), keys.end());
        return keys;
    }

    void consider(const Cover& candidate)
    {
        bool better = !found_;
        if (found_) {
            size_t products = candidate.chosen.size(), best_products = best_.chosen.size();
            if (products != best_products)
                better = products < best_products;
            else if (candidate.literals != best_.literals)
                better = candidate.literals < best_.literals;
            else
                better = ordered_keys(candidate.chosen) < ordered_keys(best_.chosen);
        }
        if (better) {
            best_ = candidate;
            found_ = true;
        }
    }

    const std::vector<Implicant>& primes_;
    const std::vector<uint32_t>& minterms_;
    int n_;
    std::vector<std::vector<int>> keys_;
    std::vector<std::vector<int>> covering_;
    Cover best_;
    bool found_ = false;
};

std::string product_text(const std::vector<std::string>& inputs, const std::vector<int>& key)
{
    std::string text;
    for (size_t k = 0; k < inputs.size(); ++k) {
        if (key[k] == 2)
            continue;
        if (!text.empty())
            text += "&";
        if (key[k] == 1)
            text += "!";
        text += inputs[k];
    }
    return "(" + text + ")";
}

}

std::string minimal_sop(const std::vector<std::string>& inputs, const std::vector<int>& column)
{
    int n = int(inputs.size());
    if (n > 16)
        throw Error("minimal_sop: " + std::to_string(n) + " inputs is more than 16");
    if (column.size() != size_t(1) << n)
        throw Error("minimal_sop: column has " + std::to_string(column.size()) + " rows for "
                    + std::to_string(n) + " inputs");

    std::vector<uint32_t> minterms;
    for (size_t row = 0; row < column.size(); ++row)
        if (column[row])
            minterms.push_back(uint32_t(row));
    if (minterms.empty())
        return "0";
    if (minterms.size() == column.size())
        return "1";

    std::vector<Implicant> primes = prime_implicants(minterms, n);
    std::sort(primes.begin(), primes.end(), [n](const Implicant& a, const Implicant& b) {
        return sort_key(a, n) < sort_key(b, n);
    });
    std::vector<int> chosen = CoverSearch(primes, minterms, n).run();

    std::vector<std::vector<int>> keys;
    for (int p : chosen)
        keys.push_back(sort_key(primes[p], n));
    std::sort(keys.begin(), keys.end());

    std::string text;
    for (const std::vector<int>& key : keys) {
        if (!text.empty())
            text += " | ";
        text += product_text(inputs, key);
    }
    return text;
}

const char* edge_name(Edge edge)
{
    return edge == Edge::rise ? "rise" : "fall";
}

Edge edge_from_name(const std::string& name)
{
    if (name == "rise")
        return Edge::rise;
    if (name == "fall")
        return Edge::fall;
    throw Error("edge '" + name + "' is neither rise nor fall");
}

Sense arc_sense(const Event& event, const std::string& output)
{
    auto found = event.switching.find(output);
    if (found == event.switching.end())
        throw Error("event on " + event.pin + " does not switch " + output);
    return found->second == event.edge ? Sense::positive : Sense::negative;
}

const char* sense_name(Sense sense)
{
    return sense == Sense::positive ? "positive_unate" : "negative_unate";
}

std::string primary_output(const std::vector<Event>& events, const std::vector<std::string>& outputs)
{
    if (outputs.empty())
        throw Error("a cell with no output has no primary output");
    std::string best;
    size_t best_count = 0;
    for (const std::string& output : outputs) {
        size_t count = 0;
        for (const Event& event : events)
            count += event.switching.count(output);
        if (best.empty() || count > best_count) {
            best = output;
            best_count = count;
        }
    }
    return best;
}

std::vector<Event> enumerate_events(const TruthTable& table)
{
    int rows = table.rows();
    if (int(table.values.size()) != rows)
        throw Error("truth table has " + std::to_string(table.values.size()) + " rows for "
                    + std::to_string(table.inputs.size()) + " inputs");
    for (const std::vector<int>& row : table.values)
        if (row.size() != table.outputs.size())
            throw Error("truth table row has " + std::to_string(row.size()) + " values for "
                        + std::to_string(table.outputs.size()) + " outputs");

    std::vector<Event> events;
    for (size_t k = 0; k < table.inputs.size(); ++k) {
        const std::string& pin = table.inputs[k];
        int bit = 1 << (table.inputs.size() - 1 - k);
        for (Edge edge : {Edge::rise, Edge::fall}) {
            int start = edge == Edge::rise ? 0 : 1;
            for (int row = 0; row < rows; ++row) {
                if (table.input_value(row, k) != start)
                    continue;

                Event event;
                event.pin = pin;
                event.edge = edge;
                event.from_row = row;
                event.to_row = row ^ bit;
                event.side = table.state(row);
                event.side.erase(pin);

                for (size_t o = 0; o < table.outputs.size(); ++o) {
                    int before = table.values[event.from_row][o] ? 1 : 0;
                    int after = table.values[event.to_row][o] ? 1 : 0;
                    if (before != after)
                        event.switching[table.outputs[o]] = after ? Edge::rise : Edge::fall;
                }
                events.push_back(event);
            }
        }
    }
    return events;
}

static void check_state_names(const std::vector<std::string>& inputs, const std::map<std::string, int>& state)
{
    for (const auto& [name, value] : state)
        if (std::find(inputs.begin(), inputs.end(), name) == inputs.end())
            throw Error("state names " + name + ", which is not an input");
}

std::string state_condition(const std::vector<std::string>& inputs, const std::map<std::string, int>& state)
{
    check_state_names(inputs, state);

    std::string text;
    for (const std::string& name : inputs) {
        auto found = state.find(name);
        if (found == state.end())
            continue;
        if (!text.empty())
            text += "&";
        if (!found->second)
            text += "!";
        text += name;
    }
    return text.empty() ? "1" : text;
}

std::string event_name(const Event& event, const std::vector<std::string>& inputs)
{
    return event.pin + " " + edge_name(event.edge) +
           (event.side.empty() ? "" : " " + state_condition(inputs, event.side)) + (event.hidden() ? " hidden" : "");
}

std::string sdf_condition(const std::vector<std::string>& inputs, const std::map<std::string, int>& state)
{
    check_state_names(inputs, state);

    std::string text;
    for (const std::string& name : inputs) {
        auto found = state.find(name);
        if (found == state.end())
            continue;
        text += (text.empty() ? "" : " && ") + name + (found->second ? " == 1'b1" : " == 1'b0");
    }
    return text.empty() ? "1'b1" : text;
}

}
