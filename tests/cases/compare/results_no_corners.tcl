# search results without the corners
set results {results {{form pair_n}} ratios {0.5 1}}
