#!/bin/sh
# controller through the stock OpenROAD flow
exec sh flow/run.sh
