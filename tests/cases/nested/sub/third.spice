* third model file
