// ---------------------------------------------------------------------------
// library.h  model files that a library section reads
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace epoch {

// One text that ngspice reads for a section: a whole included file, or one
// section of a file reached through .lib.
struct ModelFile {
    std::string name;     // path relative to the library's folder
    std::string section;  // empty for a whole file
    std::string digest;   // SHA-256 of the text read
};

// Every text that `.lib "<library>" <section>` reads, in the order of first
// reading, each once. Includes are followed through .include, .inc and
// .lib, relative to the including file's folder as ngspice resolves them.
// A missing file or section, a section given twice or left open, or
// includes nested past a fixed depth fail.
std::vector<ModelFile> section_files(const std::string& library, const std::string& section);

// the line a deck carries to load the section once
std::string section_load_line(const std::string& library, const std::string& section);

}  // namespace epoch
