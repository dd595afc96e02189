# Hand-written test input for tests/commands.test: geometries under other tables too
[models]
geometries = "3"

[vars]
# The only entry that counts
geometries = "1 10"  # trailing comment

[other]
geometries = "4 5"
