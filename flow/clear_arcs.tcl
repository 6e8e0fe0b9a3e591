# The flow writes its own SDC after each stage and drops this setting of the project's
# SDC, so it is made again in every session.
set ::sta_preset_clear_arcs_enabled 1
