* first model file
.include "sub/third.spice"
