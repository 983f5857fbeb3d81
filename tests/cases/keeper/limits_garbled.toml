# ------------------------------------------------------------------------------------------------
# limits_garbled.toml: a limits file whose corner table is cut short
# ------------------------------------------------------------------------------------------------
kind = "cells"

[[corner]]
name = "typ
process = "tt"
