# Hand-written test input for tests/commands.test: an array of tables after [vars] sets geometries too
[vars]
geometries = "1 10"

[[bench]]
name = "extract"
geometries = "2"
