# Hand-written test input for tests/commands.test: no geometries under [vars]
[vars]
kind = "models"

[other]
geometries = "1 10"
