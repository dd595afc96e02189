# Hand-written test input for tests/commands.test: geometries set twice under [vars]
[vars]
geometries = "1 10"
geometries = "1"
