# Signoff configuration for the test recipes, without own rows

name = "small"

[library]
cells = ["lfc_integrator", "lfc_comparator"]
