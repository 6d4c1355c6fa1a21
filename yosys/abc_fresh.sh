#!/bin/sh
exec yosys-abc "$@"
