# a placement table one row short
set placement {
    {12 11 14 13  7 10  9  8  8  9 10  7 13 14 11 12}
    { 8  7 10  9  3  6  5  4  4  5  6  3  9 10  7  8}
}
