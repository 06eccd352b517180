# filler goes in before detailed routing, so that the router checks it too
filler_placement $::env(FILL_CELLS)
check_placement
