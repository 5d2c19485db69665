include = "tests/cases/datasheet/inner.toml"

[library]
cells = ["core"]

[[spec]]
name = "offset"
figure = "offset.dc_mv"
min = -40
max = 40

[[bench]]
name = "offset"
