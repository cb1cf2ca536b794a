* KEPT test model library with an empty corner
.lib tt
.endl tt
