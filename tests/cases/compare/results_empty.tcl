# search results without a result
set results {results {} ratios {0.5 1} corners {tt}}
