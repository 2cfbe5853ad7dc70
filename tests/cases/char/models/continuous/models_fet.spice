* models_fet of a test library
