# a sample with nothing to build
