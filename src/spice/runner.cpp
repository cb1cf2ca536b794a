// ngspice sweep runner
#include "spice/runner.hpp"

#include "common/strings.hpp"

#include "common/files.hpp"

#include <boost/uuid/detail/sha1.hpp>

#include <algorithm>
#include <array>
#include <atomic>
#include <chrono>
#include <condition_variable>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fcntl.h>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <sys/stat.h>
#include <sys/wait.h>
#include <thread>
#include <unistd.h>

namespace fs = std::filesystem;

namespace kept::spice {

const char* const spiceinit_text =
    "set num_threads=1\n"
    "set ng_nomodcheck\n"
    "set norefvalue\n"
    "set numdgt=10\n"
    "set ngbehavior=hsa\n";

namespace {

std::string unquote(std::string word) {
    if (word.size() >= 2 && (word.front() == '"' || word.front() == '\'') && word.back() == word.front())
        return word.substr(1, word.size() - 2);
    return word;
}

bool parse_number(const std::string& text, double& value) {
    if (text.empty()) return false;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return end == text.c_str() + text.size() && std::isfinite(value);
}

// Follow .include and .lib lines through the files they name
void collect_includes(const std::string& text, const fs::path& base, std::set<std::string>& seen) {
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
        auto tokens = strings::split_words(line);
        if (tokens.size() < 2) continue;
        std::string card = strings::lower(tokens[0]);
        if (card != ".include" && card != ".inc" && card != ".lib") continue;
        // A .lib line with one word opens a section of a library file
        if (card == ".lib" && tokens.size() < 3) continue;
        fs::path path = unquote(tokens[1]);
        if (path.is_relative()) path = base / path;
        std::string name = path.lexically_normal().string();
        if (!seen.insert(name).second) continue;
        if (!fs::exists(path)) throw std::runtime_error("deck includes a missing file: " + name);
        collect_includes(files::read_text(path.string()), path.parent_path(), seen);
    }
}

// Cap on ngspice processes across every sweep that runs at once
class Slots {
public:
    void acquire(int limit) {
        std::unique_lock<std::mutex> guard(mutex_);
        ready_.wait(guard, [&] { return busy_ < limit; });
        ++busy_;
    }
    void release() {
        {
            std::lock_guard<std::mutex> guard(mutex_);
            --busy_;
        }
        ready_.notify_all();
    }

private:
    std::mutex mutex_;
    std::condition_variable ready_;
    int busy_ = 0;
};

Slots slots;

struct ShardRun {
    std::vector<std::size_t> members;
    std::string deck;
    std::string key;
    fs::path cache_file;
    fs::path kept_files;
    bool cached = false;
};

int run_ngspice(const std::string& ngspice, const fs::path& folder) {
    std::string deck = (folder / "deck.sp").string();
    std::string log = (folder / "ngspice.log").string();
    std::string home = "HOME=" + folder.string();
    std::string dir = folder.string();

    // Prepare the environment before fork so that the child only calls exec-safe functions
    std::vector<std::string> environment;
    for (char** entry = environ; *entry; ++entry) {
        if (std::strncmp(*entry, "HOME=", 5) == 0 || std::strncmp(*entry, "OMP_NUM_THREADS=", 16) == 0) continue;
        environment.emplace_back(*entry);
    }
    environment.push_back(home);
    environment.push_back("OMP_NUM_THREADS=1");
    std::vector<char*> envp;
    for (auto& entry : environment) envp.push_back(entry.data());
    envp.push_back(nullptr);
    std::string program = ngspice;
    std::string batch = "-b";
    std::string deck_name = "deck.sp";
    std::array<char*, 4> argv{program.data(), batch.data(), deck_name.data(), nullptr};

    pid_t pid = ::fork();
    if (pid < 0) throw std::runtime_error("cannot start ngspice");
    if (pid == 0) {
        if (::chdir(dir.c_str()) != 0) ::_exit(126);
        int fd = ::open(log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (fd < 0) ::_exit(126);
        ::dup2(fd, 1);
        ::dup2(fd, 2);
        ::close(fd);
        ::execvpe(program.c_str(), argv.data(), envp.data());
        ::_exit(127);
    }
    int status = 0;
    while (::waitpid(pid, &status, 0) < 0) {
        if (errno != EINTR) throw std::runtime_error("lost the ngspice process");
    }
    if (WIFEXITED(status)) return WEXITSTATUS(status);
    return 128 + (WIFSIGNALED(status) ? WTERMSIG(status) : 0);
}

std::string format_seconds(double seconds) {
    char text[32];
    std::snprintf(text, sizeof text, "%.1f s", seconds);
    return text;
}

// Fail a point that lacks a measure, naming what is missing
void require_measures(const Sweep& sweep, Result& result) {
    if (!result.ok) return;
    std::string missing;
    for (const auto& measure : sweep.measures)
        if (!result.values.count(measure)) missing += (missing.empty() ? "" : ", ") + measure;
    if (missing.empty()) return;
    result.ok = false;
    result.values.clear();
    result.reason = "measure failed: " + missing;
}

}  // namespace

std::string fill(const std::string& text, const std::map<std::string, std::string>& fields) {
    std::string out;
    std::size_t position = 0;
    while (true) {
        std::size_t open = text.find("{{", position);
        if (open == std::string::npos) {
            out.append(text, position, std::string::npos);
            return out;
        }
        std::size_t close = text.find("}}", open);
        if (close == std::string::npos) throw std::runtime_error("deck template has an unclosed {{ field");
        std::string name = text.substr(open + 2, close - open - 2);
        auto found = fields.find(name);
        if (found == fields.end()) throw std::runtime_error("deck template field {{" + name + "}} has no value");
        out.append(text, position, open - position);
        out += found->second;
        position = close + 2;
    }
}

std::vector<std::vector<std::size_t>> shard_plan(std::size_t points, std::size_t shard_points, std::size_t group) {
    // Cut by count alone, so that the shards and their cache keys do not depend on -j
    if (group == 0 || points % group != 0)
        throw std::runtime_error("a sweep of " + std::to_string(points) + " points cannot be cut into groups of " +
                                 std::to_string(group));
    std::size_t groups = points / group;
    std::size_t count = std::max<std::size_t>(1, groups / std::max<std::size_t>(1, shard_points / group));
    std::vector<std::vector<std::size_t>> shards(count);
    for (std::size_t index = 0; index < points; ++index) shards[(index / group) % count].push_back(index);
    if (points == 0) shards.clear();
    return shards;
}

std::string shard_deck(const Sweep& sweep, const std::vector<std::size_t>& members) {
    if (members.size() > max_shard_points)
        throw std::runtime_error(sweep.name + ": a shard of " + std::to_string(members.size()) + " points, where ngspice's " +
                                 "set takes lists of at most " + std::to_string(max_shard_points) + " values");
    std::ostringstream lists;
    for (std::size_t column = 0; column < sweep.columns.size(); ++column) {
        lists << "set " << sweep.columns[column] << " = (";
        for (std::size_t member : members) {
            const Point& point = sweep.points.at(member);
            if (point.values.size() != sweep.columns.size())
                throw std::runtime_error("point " + point.key + " has " + std::to_string(point.values.size()) +
                                         " values for " + std::to_string(sweep.columns.size()) + " columns");
            const std::string& value = point.values[column];
            if (value.empty() || value.find_first_of(" \t()$\"") != std::string::npos)
                throw std::runtime_error("point " + point.key + " has an unusable value '" + value + "'");
            lists << ' ' << value;
        }
        lists << " )\n";
    }
    std::ostringstream indices;
    for (std::size_t index = 1; index <= members.size(); ++index) indices << (index > 1 ? " " : "") << index;

    auto fields = sweep.fields;
    if (sweep.shard_fields)
        for (const auto& [name, value] : sweep.shard_fields(members)) fields[name] = value;
    fields["lists"] = lists.str();
    fields["indices"] = indices.str();
    return fill(sweep.deck_template, fields);
}

std::vector<Result> parse_output(const std::string& output, const Sweep& sweep,
                                 const std::vector<std::size_t>& members) {
    std::vector<Result> results(members.size());
    std::vector<bool> seen(members.size(), false);
    for (std::size_t index = 0; index < members.size(); ++index) results[index].key = sweep.points.at(members[index]).key;

    std::istringstream in(output);
    std::string line;
    while (std::getline(in, line)) {
        auto tokens = strings::split_words(line);
        if (tokens.empty() || tokens[0] != "KEPT_POINT") continue;
        if (tokens.size() < 2) throw std::runtime_error("garbled result line: " + line);
        char* end = nullptr;
        long number = std::strtol(tokens[1].c_str(), &end, 10);
        if (*end != '\0' || number < 1 || static_cast<std::size_t>(number) > members.size())
            throw std::runtime_error("result line names no point of this shard: " + line);
        std::size_t index = static_cast<std::size_t>(number - 1);
        if (seen[index]) throw std::runtime_error("point " + results[index].key + " has two result lines");
        seen[index] = true;

        Result& result = results[index];
        std::map<std::string, std::string> raw;
        for (std::size_t token = 2; token < tokens.size(); ++token) {
            auto equals = tokens[token].find('=');
            if (equals == std::string::npos) throw std::runtime_error("garbled result line: " + line);
            raw[tokens[token].substr(0, equals)] = tokens[token].substr(equals + 1);
        }
        // Keep a point only when every measure came back as a finite number
        for (const auto& [name, text] : raw) {
            double value = 0;
            if (parse_number(text, value)) result.values[name] = value;
        }
        result.ok = true;
        if (!sweep.read_files) require_measures(sweep, result);
    }
    for (std::size_t index = 0; index < members.size(); ++index)
        if (!seen[index]) results[index].reason = "no result line";
    return results;
}

std::string result_lines(const std::vector<Result>& results) {
    std::ostringstream out;
    char number[40];
    for (std::size_t index = 0; index < results.size(); ++index) {
        out << "KEPT_POINT " << index + 1;
        for (const auto& [name, value] : results[index].values) {
            std::snprintf(number, sizeof number, "%.17g", value);
            out << ' ' << name << '=' << number;
        }
        out << '\n';
    }
    return out.str();
}

std::string ngspice_version(const std::string& ngspice) {
    std::string command = ngspice + " --version 2>&1";
    FILE* pipe = ::popen(command.c_str(), "r");
    if (!pipe) throw std::runtime_error("cannot run " + ngspice);
    std::string text;
    char buffer[512];
    while (std::fgets(buffer, sizeof buffer, pipe)) text += buffer;
    int status = ::pclose(pipe);
    if (status != 0 || text.find("ngspice") == std::string::npos)
        throw std::runtime_error("ngspice is missing or broken: '" + command + "' gave status " + std::to_string(status));
    // Keep the version line and drop the build date banner
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line))
        if (line.find("ngspice-") != std::string::npos) return line;
    return text;
}

std::vector<std::string> included_files(const std::string& deck_text) {
    std::set<std::string> seen;
    collect_includes(deck_text, fs::current_path(), seen);
    return {seen.begin(), seen.end()};
}

std::string cache_key(const std::string& deck_text, const std::string& version) {
    boost::uuids::detail::sha1 hash;
    auto add = [&hash](const std::string& text) {
        hash.process_bytes(text.data(), text.size());
        hash.process_byte(0);
    };
    add(deck_text);
    add(version);
    add(spiceinit_text);
    for (const auto& file : included_files(deck_text)) {
        struct stat info {};
        if (::stat(file.c_str(), &info) != 0) throw std::runtime_error("cannot stat " + file);
        add(file);
        add(std::to_string(info.st_size));
        add(std::to_string(info.st_mtim.tv_sec) + "." + std::to_string(info.st_mtim.tv_nsec));
    }
    boost::uuids::detail::sha1::digest_type digest;
    hash.get_digest(digest);
    std::string hex;
    char part[9];
    for (auto word : digest) {
        std::snprintf(part, sizeof part, "%08x", static_cast<unsigned>(word));
        hex += part;
    }
    return hex;
}

Outcome run(const Sweep& sweep, const Options& options) {
    auto started = std::chrono::steady_clock::now();
    auto say = [&options](const std::string& line) {
        if (options.progress) options.progress(line);
    };

    Outcome outcome;
    outcome.results.resize(sweep.points.size());
    const std::string version = ngspice_version(options.ngspice);
    const fs::path build = fs::absolute(options.build_dir);
    const fs::path cache_folder = build / "cache" / sweep.name;
    const fs::path run_folder = build / "runs" / sweep.name;

    // Plan shards and look each up in the cache
    std::vector<ShardRun> shards;
    auto plan = sweep.shards.empty() ? shard_plan(sweep.points.size(), sweep.shard_points, sweep.group_points)
                                     : sweep.shards;
    for (auto& members : plan) {
        ShardRun shard;
        shard.members = members;
        shard.deck = shard_deck(sweep, members);
        shard.key = cache_key(shard.deck, version);
        shard.cache_file = cache_folder / (shard.key + ".out");
        shard.kept_files = cache_folder / (shard.key + ".keep");
        shard.cached = options.use_cache && fs::exists(shard.cache_file);
        if (shard.cached && sweep.read_files && !fs::is_directory(shard.kept_files)) shard.cached = false;
        shards.push_back(std::move(shard));
    }
    outcome.shards = shards.size();

    std::mutex lock;
    std::size_t done = 0;
    std::size_t failed = 0;
    std::size_t finished = 0;
    auto record = [&](const ShardRun& shard, std::vector<Result> results, const std::string& how, double seconds) {
        std::lock_guard<std::mutex> guard(lock);
        std::size_t shard_failed = 0;
        for (std::size_t index = 0; index < results.size(); ++index) {
            if (!results[index].ok) ++shard_failed;
            outcome.results[shard.members[index]] = std::move(results[index]);
        }
        done += shard.members.size();
        failed += shard_failed;
        ++finished;
        std::ostringstream line;
        line << sweep.name << ": shard " << finished << " of " << shards.size() << " " << how;
        if (seconds > 0) line << " in " << format_seconds(seconds);
        line << "; " << done << " points done, " << failed << " failed, " << sweep.points.size() - done << " left";
        say(line.str());
    };

    std::vector<std::size_t> pending;
    for (std::size_t index = 0; index < shards.size(); ++index) {
        if (shards[index].cached) {
            ++outcome.cached_shards;
            auto results = parse_output(files::read_text(shards[index].cache_file.string()), sweep, shards[index].members);
            if (sweep.read_files)
                for (auto& result : results) {
                    result.files = shards[index].kept_files.string();
                    require_measures(sweep, result);
                }
            record(shards[index], std::move(results), "from the cache", 0);
        } else {
            pending.push_back(index);
        }
    }

    // Simulate the rest, one ngspice process a worker
    int jobs = options.jobs > 0 ? options.jobs : static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
    std::atomic<std::size_t> next{0};
    std::vector<std::string> errors;
    auto worker = [&]() {
        while (true) {
            std::size_t slot = next++;
            if (slot >= pending.size()) return;
            ShardRun& shard = shards[pending[slot]];
            try {
                fs::path folder = run_folder / ("shard-" + std::to_string(pending[slot]));
                fs::remove_all(folder);
                fs::create_directories(folder);
                std::ofstream(folder / "deck.sp") << shard.deck;
                std::ofstream(folder / ".spiceinit") << spiceinit_text;
                slots.acquire(jobs);
                auto begun = std::chrono::steady_clock::now();
                int status = 0;
                try {
                    status = run_ngspice(options.ngspice, folder);
                } catch (...) {
                    slots.release();
                    throw;
                }
                slots.release();
                double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - begun).count();
                std::string log = files::read_text((folder / "ngspice.log").string());
                auto results = parse_output(log, sweep, shard.members);
                bool all_ok = status == 0;
                for (auto& result : results) {
                    if (status != 0 && result.reason == "no result line")
                        result.reason = "ngspice exited with status " + std::to_string(status) + ", see " +
                                         (folder / "ngspice.log").string();
                    all_ok = all_ok && result.ok;
                }

                // Read the files of a shard whose every point came back
                if (all_ok && sweep.read_files) {
                    fs::create_directories(folder / "keep");
                    try {
                        sweep.read_files(folder, shard.members, results);
                    } catch (const std::exception& error) {
                        for (auto& result : results) {
                            result.ok = false;
                            result.values.clear();
                            result.reason = error.what();
                        }
                    }
                    for (auto& result : results) {
                        require_measures(sweep, result);
                        all_ok = all_ok && result.ok;
                        result.files = (folder / "keep").string();
                    }
                }

                // Cache only a shard that ran to the end with every point measured
                if (all_ok && options.use_cache) {
                    std::string kept_lines;
                    if (sweep.read_files) {
                        fs::remove_all(shard.kept_files);
                        fs::create_directories(shard.kept_files.parent_path());
                        fs::rename(folder / "keep", shard.kept_files);
                        for (auto& result : results) result.files = shard.kept_files.string();
                        kept_lines = result_lines(results);
                    } else {
                        std::istringstream in(log);
                        std::string line;
                        while (std::getline(in, line))
                            if (line.rfind("KEPT_POINT ", 0) == 0) kept_lines += line + "\n";
                    }
                    files::write_atomically(shard.cache_file.string(), kept_lines);
                }
                {
                    std::lock_guard<std::mutex> guard(lock);
                    outcome.simulated += shard.members.size();
                    outcome.ngspice_seconds += seconds;
                }
                record(shard, std::move(results), "simulated", seconds);
            } catch (const std::exception& error) {
                std::lock_guard<std::mutex> guard(lock);
                errors.push_back(error.what());
            }
        }
    };
    std::vector<std::thread> threads;
    for (int index = 0; index < std::min<int>(jobs, static_cast<int>(pending.size())); ++index) threads.emplace_back(worker);
    for (auto& thread : threads) thread.join();
    if (!errors.empty()) throw std::runtime_error(sweep.name + ": " + errors.front());

    outcome.failed = failed;
    outcome.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();

    // Write the whole sweep at once so that no partial result file is left
    std::ostringstream table;
    table << "key,ok";
    for (const auto& measure : sweep.measures) table << ',' << measure;
    table << ",reason\n";
    char number[32];
    for (const auto& result : outcome.results) {
        table << result.key << ',' << (result.ok ? 1 : 0);
        for (const auto& measure : sweep.measures) {
            table << ',';
            auto found = result.values.find(measure);
            if (found != result.values.end()) {
                std::snprintf(number, sizeof number, "%.9g", found->second);
                table << number;
            }
        }
        table << ',' << result.reason << '\n';
    }
    files::write_atomically((build / "results" / (sweep.name + ".csv")).string(), table.str());
    return outcome;
}

std::vector<std::string> crossing_names(std::size_t nodes) {
    std::vector<std::string> names;
    for (std::size_t node = 1; node <= nodes; ++node)
        for (const char* base : {"low", "delay", "high", "d90"})
            names.push_back(nodes == 1 ? std::string(base) : std::string(base) + "_" + std::to_string(node));
    return names;
}

std::string crossing_block(const std::vector<std::string>& nodes, const Crossings& levels) {
    if (nodes.empty()) throw std::invalid_argument("a crossing block needs a node");
    auto names = crossing_names(nodes.size());
    const double values[] = {levels.low, levels.delay, levels.high, 0.9};
    std::ostringstream out;
    out.precision(12);
    std::string echo = "  echo \"KEPT_POINT $i";
    for (std::size_t node = 0; node < nodes.size(); ++node)
        for (std::size_t level = 0; level < 4; ++level) {
            const std::string& name = names[4 * node + level];
            out << "  meas tran " << name << " trig v(in) val=" << levels.input << " cross=1 targ v(" << nodes[node]
                << ") val=" << values[level] << " cross=1\n";
            echo += " " + name + "=$&" + name;
        }
    out << echo << "\"";
    return out.str();
}

}  // namespace kept::spice
