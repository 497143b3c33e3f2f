# search results of two results
set results {results {{form pair_n meets 1} {form single_n meets 0}} ratios {0.5 1} corners {tt ff_hot}}
