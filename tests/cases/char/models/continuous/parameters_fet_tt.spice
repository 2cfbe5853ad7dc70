* parameters_fet_tt of a test library
