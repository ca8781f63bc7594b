* empty stand-in: the decision bench reaches the other cells only through the detector stand-in
