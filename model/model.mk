.PHONY: model

# the model's parameters come from block runs at the corner, so the netlists and the
# comparator's extraction must be built first
model: all
	signoff sim $(CONFIG) model --corner $(CORNER)
