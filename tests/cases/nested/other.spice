* other model file
