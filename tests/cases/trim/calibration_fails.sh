#!/bin/sh
echo "bad parameter file" >&2
exit 2
