# Hand-written test input for tests/commands.test: a library of Nx 1 and 10
kind = "models"

[vars]
geometries = "1 10"
