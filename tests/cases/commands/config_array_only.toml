# Hand-written test input for tests/commands.test: geometries only under an array of tables
[vars]
kind = "models"

[[bench]]
name = "extract"
geometries = "3"
