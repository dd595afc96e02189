# Hand-written test input for tests/commands.test: geometries without quotes
[vars]
geometries = 1 10
