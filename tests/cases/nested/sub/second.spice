* second model file
