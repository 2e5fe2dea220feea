// ---------------------------------------------------------------------------
// sha256.h  SHA-256 digests through OpenSSL
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <string_view>

namespace epoch {

std::string sha256_hex(std::string_view data);
std::string sha256_file(const std::string& path);

}  // namespace epoch
