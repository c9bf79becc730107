* library sections are skipped
.lib typical
.param lib_v = 0.5
.endl typical
