include = "signoff/core.limits.toml"
name = "qvco_core"
