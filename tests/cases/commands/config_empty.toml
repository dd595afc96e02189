# Hand-written test input for tests/commands.test: an empty library
[vars]
geometries = ""
