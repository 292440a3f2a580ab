
* a deck whose first line is empty
.end
