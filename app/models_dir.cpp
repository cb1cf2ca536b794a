// Default folder of the fitted tables
namespace kept::app {

// The tree's own models folder, so that a copy of the tree reads its own tables
extern const char* const default_models;
const char* const default_models = KEPT_MODELS_DIR;

}  // namespace kept::app
