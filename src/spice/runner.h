#pragma once

#include <atomic>
#include <condition_variable>
#include <filesystem>
#include <map>
#include <mutex>
#include <string>
#include <vector>

namespace pinch::spice {

using Measures = std::map<std::string, double>;
using Results = std::map<std::string, Measures>;  // point key to its measures

struct Deck {
    std::string name;  // for messages
    std::string text;
    std::vector<std::filesystem::path> includes;
    std::filesystem::path init;  // copied into the run folder as .spiceinit; empty runs with none
    std::vector<std::string> points;    // keys in the order the deck runs them
    std::vector<std::string> measures;  // names every point must print
};

// lines "POINT key name=value ...", or a block of print's "name = value" lines between "POINT key" and
// "END key", which keeps every digit that ngspice holds; a missing, failed or non-numeric measure throws
// naming deck and point, and so does a run that ngspice stopped ("Timestep too small")
Results parse_measures(const std::string& output, const Deck& deck);

std::string sha256_hex(const std::string& data);

class Runner {
public:
    // version: the ngspice version line that goes into every cache key; empty asks ngspice
    Runner(std::filesystem::path build, int workers, std::string version = "");

    // runs every deck, up to the worker count at once; results merged by point key
    Results run(const std::vector<Deck>& decks);

    std::string cache_key(const Deck& deck);

    // writes a deck that is not cached yet into build/export/KEY/ with its start-up file and returns the
    // shell line that runs it there; empty when the deck is cached. run() takes up such a run's output
    // in place of starting ngspice
    std::string export_deck(const Deck& deck);
    int started() const { return started_processes; }
    // a deck that is not cached then fails instead of starting ngspice
    void set_cached_only(bool only) { cached_only = only; }
    const std::string& version() const { return version_line; }
    int workers() const { return worker_count; }

private:
    Results run_one(const Deck& deck, std::atomic<int>& started);
    int take_folder();
    void give_folder(int folder);

    std::filesystem::path build;
    int worker_count;
    std::string version_line;
    std::atomic<int> started_processes{0};
    bool cached_only = false;
    std::mutex mutex;
    std::condition_variable freed;
    std::vector<bool> busy;
    std::vector<int> locks;  // descriptor of each folder's flock, -1 when free
    std::map<std::filesystem::path, std::string> include_hashes;
};

std::string ngspice_version();

}
