include = ["tests/cases/datasheet.toml", "tests/cases/datasheet_corners.toml"]
