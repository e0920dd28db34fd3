# Sourced by results.sh and corners.sh: build acleak and enter a scratch project of its own
# (kits, decks, scripts, samples and cases), so that every build/ below is the run's own.
# The binary is copied, because a rebuild in the work tree during a long run would otherwise
# swap it, and the commit in its fingerprints, under the run.
project=$PWD
commit=$(git rev-parse --short HEAD)
[ -z "$(git status --porcelain --untracked-files=no)" ] || echo "$1: the work tree differs from $commit" >&2
unset ACLEAK_ROOT

cargo build --release --locked

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
root=$scratch/project
mkdir -p "$root/tests" "$scratch/bin"
cp -r kits decks scripts liberty "$root"
cp -r tests/cases "$root/tests"
cp "$project/target/release/acleak" "$scratch/bin/acleak"
export PATH=$scratch/bin:$PATH
cd "$root"
