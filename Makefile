# iseslew-tx

CORNER ?= tt
CASE ?= bringup
CONFIG := signoff/lane.toml
MODEL_RUN = build/signoff/lane.sim.model/spec/model/$(CORNER)
PYTHON ?= python3

.PHONY: check test lane model blocks train budget layout datasheet

# own tests, then the whole sign-off
check: test
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -v tests

# whole slice on transistors at one corner, after the model has trained its code
lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

# block runs, the model's parameters, training and the model's eyes at one corner
model:
	signoff sim $(CONFIG) model --corner $(CORNER)

# one block deck at one corner, e.g. make blocks BLOCK=predriver CORNER=ss_cold
# The model bench's rows stay unmeasured here, so the deck's own failure decides.
blocks:
	LANE_BLOCKS=$(BLOCK) signoff sim $(CONFIG) model --corner $(CORNER) || true
	! grep -q 'lane: FAILED' $(MODEL_RUN)/command.log

# the real sequencer against the model, e.g. make train CORNER=ss or make train CASE=nocal
# A case other than bringup stops after training, so the model bench leaves its
# eye rows unmeasured and signoff's exit status is not the case's result.
train:
	LANE_TRAIN=$(CASE) signoff sim $(CONFIG) model --corner $(CORNER) || test "$(CASE)" != bringup
	sed -n 's/^lane: training/training/p' $(MODEL_RUN)/command.log
	cp $(MODEL_RUN)/training.png doc/training_$(CASE)_$(CORNER).png
	@echo "make train: wrote doc/training_$(CASE)_$(CORNER).png"

# jitter and timing budget from the typical model
budget:
	$(PYTHON) model/budget.py --params model/typical/params.txt --channel model/typical/channel_step.txt --png doc/bathtub.png

layout datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1
