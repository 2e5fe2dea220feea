#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# timed-recipe.sh  make's shell for the release, with each recipe line's time
# ---------------------------------------------------------------------------
# make calls it as SHELL -c LINE; the line runs in bash and its time and its
# first words are printed after it, whether it passed or failed
[ "${1:-}" = "-c" ] && shift
start=$SECONDS
bash -c "$1"
status=$?
words=$(printf '%s' "$1" | tr -s ' \t\n\\' ' ' | cut -c1-110)
printf 'step %6d s  exit %d  %s\n' $((SECONDS - start)) "$status" "$words"
exit "$status"
