* models_global of a test library
