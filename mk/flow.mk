# Trim logic flow rules

# Keep the including Makefile's default goal
flow_default_goal := $(.DEFAULT_GOAL)

.PHONY: flow

# Take the trim logic through the flow and print its routing and timing figures
flow:
	flow/run.sh

.DEFAULT_GOAL := $(flow_default_goal)
