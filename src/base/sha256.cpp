// ---------------------------------------------------------------------------
// sha256.cpp  SHA-256 digests through OpenSSL
// ---------------------------------------------------------------------------
#include "base/sha256.h"

#include <openssl/evp.h>

#include <cstdio>
#include <memory>

#include "base/error.h"
#include "base/text.h"

namespace epoch {

std::string sha256_hex(std::string_view data) {
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned int length = 0;
    if (!EVP_Digest(data.data(), data.size(), digest, &length, EVP_sha256(), nullptr))
        throw Error("SHA-256 failed");
    static const char* hex = "0123456789abcdef";
    std::string out;
    for (unsigned int k = 0; k < length; ++k) {
        out += hex[digest[k] >> 4];
        out += hex[digest[k] & 15];
    }
    return out;
}

std::string sha256_file(const std::string& path) { return sha256_hex(read_file(path)); }

}  // namespace epoch
