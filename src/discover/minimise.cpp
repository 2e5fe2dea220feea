// ---------------------------------------------------------------------------
// minimise.cpp  minimal sum of products (Quine-McCluskey, Petrick)
// ---------------------------------------------------------------------------
#include "discover/minimise.h"

#include <algorithm>
#include <bitset>
#include <map>
#include <set>

#include "base/error.h"

namespace epoch {

namespace {

int literals(const Product& product) { return static_cast<int>(std::bitset<32>(product.care).count()); }

bool covers(const Product& product, std::uint32_t minterm) { return (minterm & product.care) == product.value; }

struct ByCube {
    bool operator()(const Product& a, const Product& b) const { return a.care != b.care ? a.care < b.care : a.value < b.value; }
};

}  // namespace

std::vector<Product> minimise(const std::vector<bool>& truth, int variables) {
    if (variables < 0 || variables > 16 || truth.size() != (size_t{1} << variables))
        throw Error("minimise: the truth table does not have 2^n rows");
    const std::uint32_t all = variables == 0 ? 0 : (std::uint32_t{1} << variables) - 1;

    std::vector<std::uint32_t> ones;
    for (std::uint32_t v = 0; v < truth.size(); ++v)
        if (truth[v]) ones.push_back(v);
    if (ones.empty()) return {};
    if (ones.size() == truth.size()) return {Product{0, 0}};

    // prime implicants by merging cubes
    std::set<Product, ByCube> current;
    for (std::uint32_t v : ones) current.insert(Product{all, v});
    std::set<Product, ByCube> primes;
    while (!current.empty()) {
        std::set<Product, ByCube> next;
        std::set<Product, ByCube> merged;
        for (auto a = current.begin(); a != current.end(); ++a) {
            for (auto b = std::next(a); b != current.end(); ++b) {
                if (a->care != b->care) continue;
                std::uint32_t differ = a->value ^ b->value;
                if (std::bitset<32>(differ).count() != 1) continue;
                next.insert(Product{a->care & ~differ, a->value & ~differ});
                merged.insert(*a);
                merged.insert(*b);
            }
        }
        for (const Product& product : current)
            if (!merged.count(product)) primes.insert(product);
        current = std::move(next);
    }
    std::vector<Product> prime(primes.begin(), primes.end());

    // essential primes, then Petrick's method on what is left
    std::vector<Product> chosen;
    std::set<std::uint32_t> uncovered(ones.begin(), ones.end());
    for (std::uint32_t minterm : ones) {
        int count = 0;
        const Product* only = nullptr;
        for (const Product& product : prime)
            if (covers(product, minterm)) {
                ++count;
                only = &product;
            }
        if (count == 1 && std::find_if(chosen.begin(), chosen.end(), [&](const Product& p) {
                              return p.care == only->care && p.value == only->value;
                          }) == chosen.end())
            chosen.push_back(*only);
    }
    for (const Product& product : chosen)
        for (auto it = uncovered.begin(); it != uncovered.end();)
            it = covers(product, *it) ? uncovered.erase(it) : std::next(it);

    if (!uncovered.empty()) {
        std::vector<Product> candidates;
        for (const Product& product : prime) {
            bool useful = false;
            for (std::uint32_t minterm : uncovered) useful = useful || covers(product, minterm);
            if (useful) candidates.push_back(product);
        }
        if (candidates.size() > 24) throw Error("minimise: too many prime implicants for Petrick's method");
        // sets of candidates as bit masks; expand the product of sums
        std::set<std::uint32_t> sums{0};
        for (std::uint32_t minterm : uncovered) {
            std::set<std::uint32_t> next;
            for (std::uint32_t partial : sums)
                for (size_t k = 0; k < candidates.size(); ++k)
                    if (covers(candidates[k], minterm)) next.insert(partial | (std::uint32_t{1} << k));
            // absorption: drop any set that holds another
            std::set<std::uint32_t> kept;
            for (std::uint32_t set : next) {
                bool absorbed = false;
                for (std::uint32_t other : next)
                    if (other != set && (other & set) == other) absorbed = true;
                if (!absorbed) kept.insert(set);
            }
            sums = std::move(kept);
        }
        auto cost = [&](std::uint32_t set) {
            int terms = 0, count = 0;
            for (size_t k = 0; k < candidates.size(); ++k)
                if (set >> k & 1u) {
                    ++terms;
                    count += literals(candidates[k]);
                }
            return std::make_pair(terms, count);
        };
        std::uint32_t best = *sums.begin();
        for (std::uint32_t set : sums)
            if (cost(set) < cost(best)) best = set;
        for (size_t k = 0; k < candidates.size(); ++k)
            if (best >> k & 1u) chosen.push_back(candidates[k]);
    }

    std::sort(chosen.begin(), chosen.end(), [](const Product& a, const Product& b) {
        if (literals(a) != literals(b)) return literals(a) < literals(b);
        // earlier variables first, true before complemented
        for (int bit = 0; bit < 32; ++bit) {
            bool in_a = a.care >> bit & 1u, in_b = b.care >> bit & 1u;
            if (in_a != in_b) return in_a;
            if (in_a && (a.value >> bit & 1u) != (b.value >> bit & 1u)) return (a.value >> bit & 1u) > (b.value >> bit & 1u);
        }
        return false;
    });
    return chosen;
}

std::string product_text(const Product& product, const std::vector<std::string>& names) {
    std::string text;
    for (size_t k = 0; k < names.size(); ++k) {
        if (!(product.care >> k & 1u)) continue;
        if (!text.empty()) text += " & ";
        if (!(product.value >> k & 1u)) text += "!";
        text += names[k];
    }
    return text.empty() ? "1" : text;
}

std::string sum_of_products(const std::vector<Product>& products, const std::vector<std::string>& names) {
    if (products.empty()) return "0";
    std::string text;
    for (const Product& product : products) {
        if (!text.empty()) text += " | ";
        std::string term = product_text(product, names);
        bool wrap = products.size() > 1 && literals(product) > 1;
        text += wrap ? "(" + term + ")" : term;
    }
    return text;
}

}  // namespace epoch
