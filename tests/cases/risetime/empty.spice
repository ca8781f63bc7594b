* stands in for every cell that the detector stand-in holds itself
