// Paths of the tree and of the program under test
#include "support.hpp"

namespace kept::test {

// Only this file names the tree's path, so that a copy of the tree recompiles no other test
extern const char* const source_dir = KEPT_SOURCE_DIR;
extern const char* const program = KEPT_PROGRAM;

}  // namespace kept::test
