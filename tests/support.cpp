// Test support
#include "support.h"

std::string source_dir() { return ZULU_SOURCE_DIR; }
