# Hand-written test input for tests/commands.test: geometries with a comma and no closing quote
[vars]
geometries = "1, 10
