# Stated delay that is not TOML
[stated
run = "written for a test"
