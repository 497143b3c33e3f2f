# a garbled results file
set results {results {
