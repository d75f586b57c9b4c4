# A deliverables file of one item whose evidence holds in any checkout (the spec
# tables agree with the request): the spec-check tests use it to see the figures'
# part of the unmet list alone. The real file is spec/deliverables.toml.
request = "Request from the analog platform group"

[[item]]
key = "rows_stay"
section = "CI must run this check on every landing, sentence 1"
what = "every row of the request's table stays in the spec tables"
evidence = [{kind = "agrees"}]
