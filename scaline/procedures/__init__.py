"""The steps of the method, each turning a cell, corner and flavour into ngspice jobs and reading their results."""
