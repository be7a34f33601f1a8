#!/bin/sh
echo "code1 = 144"
echo "code2 = 111"
echo "done = 1"
