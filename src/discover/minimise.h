// ---------------------------------------------------------------------------
// minimise.h  minimal sum of products (Quine-McCluskey, Petrick)
// ---------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace epoch {

struct Product {
    std::uint32_t care = 0;   // bit set where the variable appears
    std::uint32_t value = 0;  // its polarity where it appears
};

// minterms: truth[v] for v in [0, 2^n); bit k of v is variable k
std::vector<Product> minimise(const std::vector<bool>& truth, int variables);

// !, & and | with Liberty's precedence; "0" and "1" for constants
std::string sum_of_products(const std::vector<Product>& products, const std::vector<std::string>& names);

// a product of every variable in care, as in a when string
std::string product_text(const Product& product, const std::vector<std::string>& names);

}  // namespace epoch
