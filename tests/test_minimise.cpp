// ---------------------------------------------------------------------------
// test_minimise.cpp  Quine-McCluskey and Petrick minimisation
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <bitset>
#include <cctype>
#include <cstdint>
#include <random>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "base/error.h"
#include "discover/minimise.h"

namespace {

using epoch::Product;

const std::vector<std::string> names = {"A", "B", "C", "D", "E", "F", "G", "H"};

std::vector<bool> from_minterms(int variables, const std::vector<std::uint32_t>& minterms) {
    std::vector<bool> truth(std::size_t{1} << variables, false);
    for (std::uint32_t m : minterms) truth.at(m) = true;
    return truth;
}

std::vector<std::string> first_names(int variables) { return {names.begin(), names.begin() + variables}; }

int literal_count(const std::vector<Product>& products) {
    int count = 0;
    for (const Product& product : products) count += static_cast<int>(std::bitset<32>(product.care).count());
    return count;
}

bool covers(const Product& product, std::uint32_t vector) { return (vector & product.care) == product.value; }

// Evaluator for the printed expression: ! binds tightest, then &, then |.
class Expression {
public:
    Expression(const std::string& text, const std::vector<std::string>& variables, std::uint32_t vector)
        : text_(text), variables_(variables), vector_(vector) {}

    bool value() {
        bool result = sum();
        skip_space();
        if (at_ != text_.size()) throw std::runtime_error("text after the expression: " + text_.substr(at_));
        return result;
    }

private:
    const std::string& text_;
    const std::vector<std::string>& variables_;
    std::uint32_t vector_;
    std::size_t at_ = 0;

    void skip_space() {
        while (at_ < text_.size() && text_[at_] == ' ') ++at_;
    }

    bool sum() {
        bool result = product();
        for (skip_space(); at_ < text_.size() && text_[at_] == '|'; skip_space()) {
            ++at_;
            result = product() || result;
        }
        return result;
    }

    bool product() {
        bool result = factor();
        for (skip_space(); at_ < text_.size() && text_[at_] == '&'; skip_space()) {
            ++at_;
            result = factor() && result;
        }
        return result;
    }

    bool factor() {
        skip_space();
        if (at_ >= text_.size()) throw std::runtime_error("expression ends early: " + text_);
        char c = text_[at_];
        if (c == '!') {
            ++at_;
            return !factor();
        }
        if (c == '(') {
            ++at_;
            bool result = sum();
            skip_space();
            if (at_ >= text_.size() || text_[at_] != ')') throw std::runtime_error("unclosed ( in " + text_);
            ++at_;
            return result;
        }
        std::size_t start = at_;
        while (at_ < text_.size() && std::isalnum(static_cast<unsigned char>(text_[at_]))) ++at_;
        std::string word = text_.substr(start, at_ - start);
        if (word == "0") return false;
        if (word == "1") return true;
        for (std::size_t k = 0; k < variables_.size(); ++k)
            if (variables_[k] == word) return vector_ >> k & 1u;
        throw std::runtime_error("unknown name '" + word + "' in " + text_);
    }
};

void expect_same_table(const std::string& text, const std::vector<bool>& truth, int variables) {
    std::vector<std::string> variable_names = first_names(variables);
    for (std::uint32_t v = 0; v < truth.size(); ++v) {
        bool value = Expression(text, variable_names, v).value();
        ASSERT_EQ(value, truth[v]) << text << " at vector " << v;
    }
}

// least (terms, literals) over every subset of the prime implicants
std::pair<int, int> least_cost(const std::vector<bool>& truth, int variables) {
    const std::uint32_t rows = std::uint32_t{1} << variables;
    std::uint64_t ones = 0;
    for (std::uint32_t v = 0; v < rows; ++v)
        if (truth[v]) ones |= std::uint64_t{1} << v;
    if (ones == 0) return {0, 0};

    std::vector<std::uint64_t> implicant_cover;
    std::vector<int> implicant_literals;
    std::vector<Product> implicants;
    for (std::uint32_t care = 0; care < rows; ++care) {
        for (std::uint32_t value = care;; value = (value - 1) & care) {
            std::uint64_t cover = 0;
            for (std::uint32_t v = 0; v < rows; ++v)
                if ((v & care) == value) cover |= std::uint64_t{1} << v;
            if ((cover & ~ones) == 0) {
                implicants.push_back(Product{care, value});
                implicant_cover.push_back(cover);
            }
            if (value == 0) break;
        }
    }
    std::vector<std::uint64_t> prime_cover;
    for (std::size_t k = 0; k < implicants.size(); ++k) {
        bool prime = true;
        for (std::size_t j = 0; j < implicants.size(); ++j)
            if (j != k && (implicant_cover[k] & ~implicant_cover[j]) == 0 && implicant_cover[j] != implicant_cover[k])
                prime = false;
        if (prime) {
            prime_cover.push_back(implicant_cover[k]);
            implicant_literals.push_back(static_cast<int>(std::bitset<32>(implicants[k].care).count()));
        }
    }
    if (prime_cover.size() > 22) throw std::runtime_error("too many primes for the exhaustive search");

    std::pair<int, int> best{1 << 20, 0};
    for (std::uint32_t set = 1; set < (std::uint32_t{1} << prime_cover.size()); ++set) {
        std::uint64_t cover = 0;
        std::pair<int, int> cost{0, 0};
        for (std::size_t k = 0; k < prime_cover.size(); ++k)
            if (set >> k & 1u) {
                cover |= prime_cover[k];
                ++cost.first;
                cost.second += implicant_literals[k];
            }
        if (cover == ones && cost < best) best = cost;
    }
    return best;
}

struct Known {
    const char* name;
    int variables;
    std::vector<std::uint32_t> minterms;
    std::string expected;
};

}  // namespace

// --- known functions ------------------------------------------------------

TEST(Minimise, KnownFunctions) {
    const std::vector<Known> known = {
        {"nand2",    2, {0, 1, 2},                "!A | !B"},
        {"nor2",     2, {0},                      "!A & !B"},
        {"and3",     3, {7},                      "A & B & C"},
        {"xor2",     2, {1, 2},                   "(A & !B) | (!A & B)"},
        {"xnor2",    2, {0, 3},                   "(A & B) | (!A & !B)"},
        {"majority", 3, {3, 5, 6, 7},             "(A & B) | (A & C) | (B & C)"},
        {"aoi21",    3, {0, 1, 2},                "(!A & !C) | (!B & !C)"},
        {"nand4",    4, {0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14}, "!A | !B | !C | !D"},
        {"buffer",   1, {1},                      "A"},
        {"inverter", 1, {0},                      "!A"},
    };
    for (const Known& item : known) {
        SCOPED_TRACE(item.name);
        std::vector<bool> truth = from_minterms(item.variables, item.minterms);
        std::string text = epoch::sum_of_products(epoch::minimise(truth, item.variables), first_names(item.variables));
        EXPECT_EQ(text, item.expected);
        expect_same_table(text, truth, item.variables);
    }
}

TEST(Minimise, NandProducts) {
    std::vector<Product> products = epoch::minimise(from_minterms(2, {0, 1, 2}), 2);
    ASSERT_EQ(products.size(), 2u);
    EXPECT_EQ(products[0].care, 0b01u);
    EXPECT_EQ(products[0].value, 0u);
    EXPECT_EQ(products[1].care, 0b10u);
    EXPECT_EQ(products[1].value, 0u);
}

TEST(Minimise, Constants) {
    for (int variables = 0; variables <= 4; ++variables) {
        SCOPED_TRACE(variables);
        std::vector<bool> zero(std::size_t{1} << variables, false), one(std::size_t{1} << variables, true);
        std::vector<Product> none = epoch::minimise(zero, variables);
        EXPECT_TRUE(none.empty());
        EXPECT_EQ(epoch::sum_of_products(none, first_names(variables)), "0");

        std::vector<Product> all = epoch::minimise(one, variables);
        ASSERT_EQ(all.size(), 1u);
        EXPECT_EQ(all[0].care, 0u);
        EXPECT_EQ(epoch::sum_of_products(all, first_names(variables)), "1");
    }
}

TEST(Minimise, ProductText) {
    EXPECT_EQ(epoch::product_text(Product{0b101, 0b001}, {"A", "B", "C"}), "A & !C");
    EXPECT_EQ(epoch::product_text(Product{0, 0}, {"A", "B"}), "1");
    EXPECT_EQ(epoch::sum_of_products({Product{0b11, 0b01}}, {"A", "B"}), "A & !B");
}

// --- Petrick's method -----------------------------------------------------

TEST(Minimise, CyclicFunctionNeedsPetrick) {
    // minterms 1..6 of three variables: six primes, none essential, and
    // exactly two covers of three terms
    std::vector<bool> truth = from_minterms(3, {1, 2, 3, 4, 5, 6});
    std::vector<Product> products = epoch::minimise(truth, 3);
    std::string text = epoch::sum_of_products(products, first_names(3));
    EXPECT_EQ(products.size(), 3u);
    EXPECT_EQ(literal_count(products), 6);
    EXPECT_TRUE(text == "(A & !B) | (!A & C) | (B & !C)" || text == "(A & !C) | (!A & B) | (!B & C)") << text;
    expect_same_table(text, truth, 3);
}

TEST(Minimise, LeastCostCoverInBothOrders) {
    // Each table leaves Petrick's method covers of unequal cost. The cheaper
    // cover comes first among the candidate sets in two tables and last in
    // the other two.
    struct Choice {
        const char* name;
        int variables;
        std::vector<std::uint32_t> minterms;
        std::string expected;
        int terms, literals;
    };
    const std::vector<Choice> choices = {
        // fewer terms: one product of three against two of three
        {"terms, cheaper first", 4, {0, 1, 3, 6, 7, 8},
         "(A & !C & !D) | (!A & !B & !C) | (B & C & !D)", 3, 9},
        // fewer terms: the cyclic table also holds covers of four terms
        {"terms, cheaper last",  3, {1, 2, 3, 4, 5, 6},
         "", 3, 6},
        // fewer literals: !A & !C against !A & !B & !D
        {"literals, cheaper first", 4, {0, 2, 3, 4, 5, 8, 9, 10, 11},
         "(!A & !C) | (B & !C) | (!C & D) | (!B & C & !D)", 4, 9},
        // fewer literals: !A & !D against !A & !B & !C
        {"literals, cheaper last",  4, {0, 2, 3, 4, 5, 6, 7, 8, 9},
         "(!A & !D) | (B & !D) | (C & !D) | (!B & !C & D)", 4, 9},
    };
    for (const Choice& choice : choices) {
        SCOPED_TRACE(choice.name);
        std::vector<bool> truth = from_minterms(choice.variables, choice.minterms);
        std::vector<Product> products = epoch::minimise(truth, choice.variables);
        std::string text = epoch::sum_of_products(products, first_names(choice.variables));
        EXPECT_EQ(static_cast<int>(products.size()), choice.terms) << text;
        EXPECT_EQ(literal_count(products), choice.literals) << text;
        if (!choice.expected.empty()) {
            EXPECT_EQ(text, choice.expected);
        }
        expect_same_table(text, truth, choice.variables);
    }
}

TEST(Minimise, PetrickCandidateLimit) {
    // Four-variable pieces that leave 12, 7 and 6 primes to Petrick's method
    // are placed in subcubes whose selector codes (E F G) differ in two bits,
    // so no prime spans two pieces and the counts add up.
    const std::vector<std::uint32_t> twelve = {1, 2, 3, 4, 5, 6, 8, 9, 10, 12};
    const std::vector<std::uint32_t> seven = {1, 2, 3, 4, 5, 6, 8, 9};
    const std::vector<std::uint32_t> six = {1, 2, 3, 4, 5, 6};
    auto place = [](std::vector<std::vector<std::uint32_t>> pieces) {
        const std::uint32_t codes[] = {0b000, 0b011, 0b101, 0b110};
        std::vector<bool> truth(std::size_t{1} << 7, false);
        for (std::size_t p = 0; p < pieces.size(); ++p)
            for (std::uint32_t m : pieces[p]) truth[codes[p] << 4 | m] = true;
        return truth;
    };

    std::vector<bool> inside = place({twelve, six, six});
    std::vector<Product> products = epoch::minimise(inside, 7);
    expect_same_table(epoch::sum_of_products(products, first_names(7)), inside, 7);

    std::vector<bool> past = place({twelve, seven, six});
    try {
        epoch::minimise(past, 7);
        ADD_FAILURE() << "25 candidates were taken";
    } catch (const epoch::Error& error) {
        EXPECT_NE(std::string(error.what()).find("Petrick"), std::string::npos) << error.what();
    }
}

// --- round trip -----------------------------------------------------------

TEST(Minimise, FixedTablesEvaluateBack) {
    std::mt19937 generator(12345);
    for (int variables = 1; variables <= 6; ++variables) {
        for (int table = 0; table < 8; ++table) {
            std::vector<bool> truth(std::size_t{1} << variables);
            for (std::size_t v = 0; v < truth.size(); ++v) truth[v] = generator() >> 31;
            SCOPED_TRACE("variables " + std::to_string(variables) + ", table " + std::to_string(table));

            std::vector<Product> products = epoch::minimise(truth, variables);
            std::string text = epoch::sum_of_products(products, first_names(variables));
            expect_same_table(text, truth, variables);
            for (const Product& product : products) {
                for (std::uint32_t v = 0; v < truth.size(); ++v) {
                    if (covers(product, v) && !truth[v]) ADD_FAILURE() << text << " covers a zero at " << v;
                }
            }

            if (variables <= 4) {
                std::pair<int, int> least = least_cost(truth, variables);
                EXPECT_EQ(static_cast<int>(products.size()), least.first) << text;
                EXPECT_EQ(literal_count(products), least.second) << text;
            }
        }
    }
}

// --- limits ---------------------------------------------------------------

TEST(Minimise, WrongTableSizeFails) {
    EXPECT_THROW(epoch::minimise(std::vector<bool>{true, false, true}, 2), epoch::Error);
    EXPECT_THROW(epoch::minimise(std::vector<bool>(8, true), 2), epoch::Error);
    EXPECT_THROW(epoch::minimise(std::vector<bool>{}, 0), epoch::Error);
    EXPECT_THROW(epoch::minimise(std::vector<bool>{true, false}, -1), epoch::Error);
}

TEST(Minimise, VariableLimit) {
    std::vector<Product> sixteen = epoch::minimise(std::vector<bool>(std::size_t{1} << 16, true), 16);
    ASSERT_EQ(sixteen.size(), 1u);
    EXPECT_EQ(sixteen[0].care, 0u);
    EXPECT_THROW(epoch::minimise(std::vector<bool>(std::size_t{1} << 17, true), 17), epoch::Error);
}
